* sa_latch sampling bench with RBL at VREF as SAE fires
* ------------------------------------------------------------------------------
* sense_sample_rbl_equals_vref.sp    sampling bench, no input at SAE
* ------------------------------------------------------------------------------

.include ../../benches/sense_sample.sp

.temp 27
.param vdd = 1.2

* Both data fall at the '0' rate for the '0' develop time, which leaves RBL
* 147.5 mV below VDD as SAE starts to rise; VREF is set there.
.param one_rate    = {zero_rate}
.param one_develop = {zero_develop}
.param vref_offset = 0.1475

.end
