* gc3t1d write bench, long-held '1' cell starting at VDD
* ------------------------------------------------------------------------------
* write_long_hold_one_at_vdd.sp    long-held '1' cell holds the T1 oxide peak
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* about 90 mV above the other cells' peak
.ic v(xlong_hold_one.s)={vdd}

.include write_cell_oxide_peaks.inc

.end
