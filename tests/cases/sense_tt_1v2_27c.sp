* sa_latch sense bench at tt, 27 C and 1.2 V
* ------------------------------------------------------------------------------
* sense_tt_1v2_27c.sp    sense bench at the energy's hand-count point
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 27
.param vdd = 1.2

.end
