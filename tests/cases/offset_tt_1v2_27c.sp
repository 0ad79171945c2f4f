* sa_latch offset bench at tt, 27 C and 1.2 V
* ------------------------------------------------------------------------------
* offset_tt_1v2_27c.sp    offset bench without mismatch
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

.temp 27
.param vdd = 1.2

.end
