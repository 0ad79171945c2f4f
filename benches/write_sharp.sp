* gc3t1d write bench, sharpest edges
* ------------------------------------------------------------------------------
* write_sharp.sp    write cycle from ideal sources at the datasheet's limits
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/gc3t1d.spice
.option gmin=1e-15 abstol=1e-15
.include write_cycle.inc

* ------------------------------------------------------------------------------
* Ideal sources
* ------------------------------------------------------------------------------

* Every edge is a linear ramp from rail to rail in sharpest_edge, the least
* that the datasheet allows. WWL stays within 10% of its swing of VWLN for
* exactly clear_least, the datasheet's least clear.
.param sharpest_edge = 20p
.param clear_least   = 0.3n
.param clear_rise    = {clear_least + clear_start + 0.8*sharpest_edge}

* word lines
vword  WWL 0 pwl(0 {vdd}
+                {clear_start} {vdd} {clear_start+sharpest_edge} {vwln}
+                {clear_rise} {vwln} {clear_rise+sharpest_edge} {vdd}
+                {word_down} {vdd} {word_down+sharpest_edge} {vwln}
+                {close_start} {vwln} {close_start+sharpest_edge} {vdd})
vplate RWL 0 pulse(0 {vdd} {plate_up} {sharpest_edge} {sharpest_edge} {plate_down-plate_up-sharpest_edge} 1)

* write bit lines
vdata           WBL           0 pulse(0 {vdd} {data_start} {sharpest_edge} {sharpest_edge} 1 1)
vdata_fresh     WBL_FRESH     0 pulse(0 {vdd} {data_start} {sharpest_edge} {sharpest_edge} 1 1)
vdata_long_hold WBL_LONG_HOLD 0 pulse(0 {vdd} {data_start} {sharpest_edge} {sharpest_edge} 1 1)
vdata_zero      WBL_ZERO      0 0
vdata_rest      WBL_REST      0 0

.end
