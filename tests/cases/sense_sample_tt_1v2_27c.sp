* sa_latch sampling bench at tt, 27 C and 1.2 V
* ------------------------------------------------------------------------------
* sense_sample_tt_1v2_27c.sp    sampling bench at the bench's own rates
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

.end
