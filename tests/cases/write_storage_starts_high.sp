* gc3t1d write bench, storage node starting above its target
* ------------------------------------------------------------------------------
* write_storage_starts_high.sp    write bench with the written cell at VDD
* ------------------------------------------------------------------------------

.include ../../benches/write.sp

* ngspice keeps the last initial condition of a node
.ic v(xdut.s)={vdd}

.end
