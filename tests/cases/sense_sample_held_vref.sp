* sa_latch sampling bench with VREF held at its source
* ------------------------------------------------------------------------------
* sense_sample_held_vref.sp    sampling bench, VREF through 1 ohm
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* VREF held at its source
.param vref_resistance = 1

.end
