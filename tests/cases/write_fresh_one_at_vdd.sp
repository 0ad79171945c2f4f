* gc3t1d write bench, fresh '1' cell starting at VDD
* ------------------------------------------------------------------------------
* write_fresh_one_at_vdd.sp    fresh '1' cell holds the T1 oxide peak
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* about 90 mV above the other cells' peak
.ic v(xfresh_one.s)={vdd}

.include write_cell_oxide_peaks.inc

.end
