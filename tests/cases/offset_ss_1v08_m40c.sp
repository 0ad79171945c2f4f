* sa_latch offset bench at ss, -40 C and 1.08 V
* ------------------------------------------------------------------------------
* offset_ss_1v08_m40c.sp    offset bench at the slow, cold, low corner
* ------------------------------------------------------------------------------

* The test writes the bench's copy with its model section set to ss beside it.
.include offset_ss.sp

.temp -40
.param vdd = 1.08

.end
