* gc3t1d write bench, '0' cell starting below its 0.6 V target
* ------------------------------------------------------------------------------
* write_zero_starts_below_target.sp    '0' cell under 0.6 V at trigger
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* 0.57 V at the trigger
.ic v(xzero.s)=0.30

.control

* '0' cell at the trigger
meas tran zero_at_start find v(xzero.s) at=$&write_start

.endc

.end
