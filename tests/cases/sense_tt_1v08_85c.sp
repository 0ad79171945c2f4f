* sa_latch sense bench at tt, 85 C and 1.08 V
* ------------------------------------------------------------------------------
* sense_tt_1v08_85c.sp    sense bench, RBL 30 mV below VREF
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 85
.param vdd = 1.08

.end
