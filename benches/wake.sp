* gc3t1d wake bench
* ------------------------------------------------------------------------------
* wake.sp    row clear and first write after power-up
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/gc3t1d.spice
.option gmin=1e-15 abstol=1e-15

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd         = 1.2
.param vwln        = -0.6
.param input_edge  = 50p

* Clear the row before its first plate rise, with RWL low and every WBL at 0 V:
* after power-up or a lapsed refresh every storage node has charged to VDD, and
* at 1.32 V a plate rise would boost it above 2 V.
.param wake_start  = 0
.param wake_end    = 1n

* first write, the cycle of write.sp from 1.5 ns
.param clear_start = 1.5n
.param clear_end   = 1.8n
.param plate_up    = 2n
.param data_start  = 2n
.param word_down   = 2.35n
.param close_start = 3.8n
.param plate_down  = 4.1n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply    VDD  0 {vdd}
vground    VSS  0 0
vnegative  VWLN 0 {vwln}
vprecharge RBL  0 {vdd}

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

.subckt inverter IN OUT HIGH LOW NBODY params: wp=1 wn=1 fp=1 fn=1
XP OUT IN HIGH HIGH  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={fp}
XN OUT IN LOW  NBODY sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={fn}
.ends

* driver inputs
vword  word_input  0 pwl(0 {vwln}
+                        {wake_start+input_edge} {vdd} {wake_end} {vdd} {wake_end+input_edge} {vwln}
+                        {clear_start} {vwln} {clear_start+input_edge} {vdd} {clear_end} {vdd} {clear_end+input_edge} {vwln}
+                        {word_down} {vwln} {word_down+input_edge} {vdd} {close_start} {vdd} {close_start+input_edge} {vwln})
vplate plate_input 0 pulse({vdd} 0 {plate_up} {input_edge} {input_edge} {plate_down-plate_up-input_edge} 1)
vdata  data_input  0 pulse({vdd} 0 {data_start} {input_edge} {input_edge} 1 1)
vzero  zero_input  0 {vdd}

* WWL driver: 2 um pfet, 1 um nfet with its p-well at VWLN
xword_driver  word_input  WWL      VDD VWLN VWLN inverter wp=2 wn=1

* RWL driver: 8 um pfet, 4 um nfet
xplate_driver plate_input RWL      VDD VSS  VSS  inverter wp=8 wn=4 fp=4 fn=2

* WBL drivers: 4 um pfet, 2 um nfet
xdata_driver  data_input  WBL      VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xzero_driver  zero_input  WBL_ZERO VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xrest_driver  zero_input  WBL_REST VDD VSS  VSS  inverter wp=4 wn=2 fp=2

* ------------------------------------------------------------------------------
* Woken row
* ------------------------------------------------------------------------------

* '1' into xdut, '0' into the others
xdut   WWL WBL      RWL RBL VDD VSS gc3t1d
xzero  WWL WBL_ZERO RWL RBL VDD VSS gc3t1d
xrow3  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow4  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow5  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow6  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow7  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow8  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow9  WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow10 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow11 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow12 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow13 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow14 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow15 WWL WBL_REST RWL RBL VDD VSS gc3t1d
xrow16 WWL WBL_REST RWL RBL VDD VSS gc3t1d

* charged to VDD
.ic v(xdut.s)={vdd}   v(xzero.s)={vdd}  v(xrow3.s)={vdd}  v(xrow4.s)={vdd}
.ic v(xrow5.s)={vdd}  v(xrow6.s)={vdd}  v(xrow7.s)={vdd}  v(xrow8.s)={vdd}
.ic v(xrow9.s)={vdd}  v(xrow10.s)={vdd} v(xrow11.s)={vdd} v(xrow12.s)={vdd}
.ic v(xrow13.s)={vdd} v(xrow14.s)={vdd} v(xrow15.s)={vdd} v(xrow16.s)={vdd}

* ------------------------------------------------------------------------------
* Holding cells
* ------------------------------------------------------------------------------

* 15 holding cells per WBL
.subckt holding_column WBL RBL VDD VSS
x1  VDD WBL VSS RBL VDD VSS gc3t1d
x2  VDD WBL VSS RBL VDD VSS gc3t1d
x3  VDD WBL VSS RBL VDD VSS gc3t1d
x4  VDD WBL VSS RBL VDD VSS gc3t1d
x5  VDD WBL VSS RBL VDD VSS gc3t1d
x6  VDD WBL VSS RBL VDD VSS gc3t1d
x7  VDD WBL VSS RBL VDD VSS gc3t1d
x8  VDD WBL VSS RBL VDD VSS gc3t1d
x9  VDD WBL VSS RBL VDD VSS gc3t1d
x10 VDD WBL VSS RBL VDD VSS gc3t1d
x11 VDD WBL VSS RBL VDD VSS gc3t1d
x12 VDD WBL VSS RBL VDD VSS gc3t1d
x13 VDD WBL VSS RBL VDD VSS gc3t1d
x14 VDD WBL VSS RBL VDD VSS gc3t1d
x15 VDD WBL VSS RBL VDD VSS gc3t1d
.ends

xdut_column  WBL      RBL VDD VSS holding_column
xzero_column WBL_ZERO RBL VDD VSS holding_column

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
tran 1p 4.5n 0 5p

* levels
let supply      = v(VDD)[0]
let half_supply = supply/2

* storage node left by the wake clear
meas tran wake_done       when v(WWL)=$&half_supply rise=1
meas tran cleared_dut     find v(xdut.s)  at=$&wake_done
meas tran cleared_zero    find v(xzero.s) at=$&wake_done
meas tran cleared_rest    find v(xrow3.s) at=$&wake_done
compose cleared values $&cleared_dut $&cleared_zero $&cleared_rest
let wake_cleared_v = vecmax(cleared)

* peaks over the clear and the first write
let storage_dut  = vecmax(v(xdut.s))
let storage_zero = vecmax(v(xzero.s))
let storage_rest = vecmax(v(xrow3.s))
compose storage_peaks values $&storage_dut $&storage_zero $&storage_rest
let wake_storage_peak_v = vecmax(storage_peaks)

let oxide_dut  = vecmax(v(xdut.s) - v(WWL))
let oxide_zero = vecmax(v(xzero.s) - v(WWL))
let oxide_rest = vecmax(v(xrow3.s) - v(WWL))
compose oxide_peaks values $&oxide_dut $&oxide_zero $&oxide_rest
let wake_t1_oxide_peak_v = vecmax(oxide_peaks)

print wake_cleared_v wake_storage_peak_v wake_t1_oxide_peak_v
.endc

.end
