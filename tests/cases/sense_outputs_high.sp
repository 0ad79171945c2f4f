* sa_latch sense bench with Q and QB pulled to VDD
* ------------------------------------------------------------------------------
* sense_outputs_high.sp    sense bench, both outputs past 90% of VDD
* ------------------------------------------------------------------------------

.include ../../benches/sense.sp

.temp 85
.param vdd = 1.08

* outputs pulled up
rhigh_q  Q  VDD 1
rhigh_qb QB VDD 1

.end
