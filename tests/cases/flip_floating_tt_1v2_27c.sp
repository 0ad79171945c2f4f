* sa_latch flip point bench at tt, 27 C and 1.2 V
* ------------------------------------------------------------------------------
* flip_floating_tt_1v2_27c.sp    flip point bench, SAE rise of 50 ps
* ------------------------------------------------------------------------------

.include ../../benches/flip_floating.sp

.temp 27
.param vdd = 1.2

.end
