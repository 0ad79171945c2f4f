* sa_latch sampling bench ending before the latch decides
* ------------------------------------------------------------------------------
* sense_sample_early_end.sp    sampling bench, sense phase of 0.2 ns
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* The freeze comes 0.125 ns after SAE at 50% and the latch decides 0.8 ns or
* more after it, so the run ends between the two.
.param sense = 0.2n

.end
