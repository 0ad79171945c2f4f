* sa_latch sampling bench ending before SAED rises
* ------------------------------------------------------------------------------
* sense_sample_no_freeze.sp    sampling bench, sense phase of 0.05 ns
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* The freeze comes 0.125 ns after SAE at 50%, so the run ends before it.
.param sense = 0.05n

.end
