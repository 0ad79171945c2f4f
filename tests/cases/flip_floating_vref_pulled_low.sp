* sa_latch flip point bench with VREF pulled 400 mV low
* ------------------------------------------------------------------------------
* flip_floating_vref_pulled_low.sp    flip point bench, no flip in range
* ------------------------------------------------------------------------------

.include ../../benches/flip_floating.sp

.temp 27
.param vdd = 1.2

* 40 uA through the 10 kOhm source holds VREF 400 mV below its level, while
* RBL starts from the level, so RBL stays above VREF at every step.
ipull VREF 0 40u

.end
