* sa_latch carry-over bench at tt, 27 C and 1.2 V
* ------------------------------------------------------------------------------
* carry_over_tt_1v2_27c.sp    carry-over bench without mismatch
* ------------------------------------------------------------------------------

.include ../../benches/carry_over.sp

.temp 27
.param vdd = 1.2

.end
