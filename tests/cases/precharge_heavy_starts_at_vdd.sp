* precharge bench, heavy RBL starting at VDD
* ------------------------------------------------------------------------------
* precharge_heavy_starts_at_vdd.sp    RBL held inside the 10 mV band
* ------------------------------------------------------------------------------

.include ../../benches/precharge.sp

* ngspice keeps the last initial condition of a node
.ic v(RBL)={vdd}

* RBL load that keeps the kick of PRE_B's fall under 10 mV
cextra RBL 0 2p

.end
