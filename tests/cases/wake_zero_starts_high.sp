* gc3t1d wake bench at 1.32 V, '0' cell starting at 1.75 V
* ------------------------------------------------------------------------------
* wake_zero_starts_high.sp    the '0' cell holds every wake figure
* ------------------------------------------------------------------------------

.include wake_tt_1v32_27c.sp

* above the 1.70 V boosted '1' of xdut
.ic v(xzero.s)=1.75

.end
