* sa_latch offset bench with Q and QB pulled to VDD
* ------------------------------------------------------------------------------
* offset_outputs_high.sp    offset bench, both outputs past 90% of VDD
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

.temp 85
.param vdd = 1.08

* outputs pulled up
rhigh_q  Q  VDD 1
rhigh_qb QB VDD 1

.end
