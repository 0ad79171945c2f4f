* sa_latch offset bench on mismatch sample 28 at tt, 85 C and 1.32 V
* ------------------------------------------------------------------------------
* offset_tt_1v32_85c_seed28.sp    offset bench on one mismatch sample
* ------------------------------------------------------------------------------

.include ../../benches/offset.sp

* The kit's library section sets MC_MM_SWITCH to 0, and the last value wins.
.option seed=28
.temp 85
.param vdd          = 1.32
.param MC_MM_SWITCH = 1

.end
