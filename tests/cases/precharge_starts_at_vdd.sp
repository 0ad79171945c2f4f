* precharge bench, RBL starting at VDD
* ------------------------------------------------------------------------------
* precharge_starts_at_vdd.sp    precharge bench with nothing to restore
* ------------------------------------------------------------------------------

.include ../../benches/precharge.sp

* ngspice keeps the last initial condition of a node
.ic v(RBL)={vdd}

.end
