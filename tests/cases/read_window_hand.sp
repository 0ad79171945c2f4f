* read window hand figures
* ------------------------------------------------------------------------------
* read_window_hand.sp    RBL capacitance and read stack current, tt 27 C
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/netlist/gc_column.spice
.option gmin=1e-15 abstol=1e-15

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd           = 1.2
.param vref_offset   = 0.25
.param one_level     = 0.70

* the '1' read level of S that the read window bench prints at tt, 27 C, 1.2 V
.param storage_level = 1.54

* RBL 0.2 V below VDD, the middle of the slope taken from the bench
.param rbl_level     = 1.0

.param sink_current  = 10u

* ------------------------------------------------------------------------------
* Column: every row held, RBL discharged by a constant current
* ------------------------------------------------------------------------------

vsupply    VDD  0 {vdd}
vground    VSS  0 0
vreference VREF 0 {vdd - vref_offset}
vsense     SAE  0 0
vprecharge PRE_B 0 {vdd}
vidle      IDLE 0 {vdd}
vlow       LOW  0 0
vwrite_bit WBL  0 0

xcolumn
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ WBL RBL PRE_B SAE VREF Q QB VDD VSS gc_column

.ic v(xcolumn.xrow0.s)={one_level}  v(xcolumn.xrow1.s)={one_level}  v(xcolumn.xrow2.s)={one_level}
.ic v(xcolumn.xrow3.s)={one_level}  v(xcolumn.xrow4.s)={one_level}  v(xcolumn.xrow5.s)={one_level}
.ic v(xcolumn.xrow6.s)={one_level}  v(xcolumn.xrow7.s)={one_level}  v(xcolumn.xrow8.s)={one_level}
.ic v(xcolumn.xrow9.s)={one_level}  v(xcolumn.xrow10.s)={one_level} v(xcolumn.xrow11.s)={one_level}
.ic v(xcolumn.xrow12.s)={one_level} v(xcolumn.xrow13.s)={one_level} v(xcolumn.xrow14.s)={one_level}
.ic v(xcolumn.xrow15.s)={one_level} v(RBL)={vdd}

isink RBL 0 {sink_current}

* ------------------------------------------------------------------------------
* Read stack of one bitcell, T3 over T2, at the '1' read level
* ------------------------------------------------------------------------------

vstack_drain STACK_RBL 0 {rbl_level}
vstack_gate  STACK_S   0 {storage_level}
XT3 STACK_RBL VDD     STACK_X VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XT2 STACK_X   STACK_S VSS     VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
op
let stack_current_ua = -i(vstack_drain)*1e6
print stack_current_ua

tran 1p 6n
let supply = v(VDD)[0]
let upper  = supply - 0.1
let lower  = supply - 0.3
meas tran upper_crossing when v(RBL)=$&upper fall=1
meas tran lower_crossing when v(RBL)=$&lower fall=1
* 10 uA, the sink current, over 0.2 V
let rbl_capacitance_ff = 10e-6*(lower_crossing - upper_crossing)/0.2*1e15
print rbl_capacitance_ff
.endc

.end
