* sa_latch flip point bench with Q and QB pulled to VDD
* ------------------------------------------------------------------------------
* flip_floating_outputs_high.sp    flip point bench, both outputs high
* ------------------------------------------------------------------------------

.include ../../benches/flip_floating.sp

.temp 27
.param vdd = 1.2

* outputs pulled up
rhigh_q  Q  VDD 1
rhigh_qb QB VDD 1

.end
