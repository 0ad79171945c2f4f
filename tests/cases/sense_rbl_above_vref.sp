* sa_latch sense bench with RBL above VREF
* ------------------------------------------------------------------------------
* sense_rbl_above_vref.sp    sense bench, RBL 30 mV above VREF
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 85
.param vdd   = 1.08
.param below = -0.03

.end
