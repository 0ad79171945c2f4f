* gc3t1d write bench, storage node starting just clear of the guard
* ------------------------------------------------------------------------------
* write_storage_starts_clear_of_guard.sp    S 52 mV below 0.9 VDD at trigger
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* 1.028 V at the trigger
.ic v(xdut.s)=0.570

.end
