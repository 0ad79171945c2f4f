* gc3t1d write bench with sharpest edges, long-held '1' cell starting at VDD
* ------------------------------------------------------------------------------
* write_sharp_long_hold_one_at_vdd.sp    long-held '1' holds the T1 oxide peak
* ------------------------------------------------------------------------------

.include ../../benches/write_sharp.sp

.temp 85
.param vdd = 1.32
.ic v(xlong_hold_one.s)={vdd}

.include write_cell_oxide_peaks.inc

.end
