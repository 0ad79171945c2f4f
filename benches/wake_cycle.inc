* ------------------------------------------------------------------------------
* wake_cycle.inc    wake clear, first write and measurement of wake benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd         = 1.2
.param vwln        = -0.6

* Clear the row before its first plate rise, with RWL low and every WBL at 0 V:
* after power-up or a lapsed refresh every storage node has charged to VDD, and
* at 1.32 V a plate rise would boost it above 2 V.
.param wake_start  = 0
.param wake_end    = 1n

* first write, the cycle of write_cycle.inc from 1.5 ns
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

* time WWL spends within 10% of its swing of VWLN in each clear
let clear_level = v(VWLN)[0] + 0.1*(supply - v(VWLN)[0])
meas tran wake_clear_low  when v(WWL)=$&clear_level fall=1
meas tran wake_clear_high when v(WWL)=$&clear_level rise=1
meas tran clear_low       when v(WWL)=$&clear_level fall=2
meas tran clear_high      when v(WWL)=$&clear_level rise=2
let wake_clear_ns = (wake_clear_high - wake_clear_low)*1e9
let clear_ns      = (clear_high - clear_low)*1e9
print wake_clear_ns clear_ns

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

