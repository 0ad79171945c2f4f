* sa_latch sampling bench ending before SAE reaches 90%
* ------------------------------------------------------------------------------
* sense_sample_no_freeze.sp    sampling bench, sense phase of 0.01 ns
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* The freeze comes 0.02 ns after SAE at 50%, so the run ends before it.
.param sense = 0.01n

.end
