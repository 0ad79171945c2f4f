* gc_column read window bench
* ------------------------------------------------------------------------------
* read_window.sp    RBL fall of a written '0' and '1' in one column
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/gc_column.spice
.option gmin=1e-15 abstol=1e-15
.include drivers.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd                 = 1.2
.param vwln                = -0.6
.param vref_offset         = 0.25
.param input_edge          = 50p

* stored levels before the writes
.param one_level           = 0.70
.param long_hold_one_level = 0.82
.param zero_level          = 0

* write cycle of one row, from the start of its cycle
.param clear_end           = 0.3n
.param plate_up            = 0.5n
.param word_down           = 0.85n
.param close_start         = 2.3n
.param plate_down          = 2.6n
.param write_cycle         = 3n

* row 15 is written '0' in the first write cycle and row 14 '1' in the second
.param zero_write          = 0
.param one_write           = {write_cycle}

* read cycles: precharge 2 ns, RWL high for 5 ns, restore 1 ns
* RWL stays high 0.25 ns longer than the sense phase, so that the record of
* 5 ns after its 50% crossing ends before the driver lowers it.
.param precharge_time      = 2n
.param sense_time          = 5.25n
.param restore_time        = 0.75n
.param read_cycle          = {precharge_time + sense_time + restore_time}
.param zero_read           = {2*write_cycle + 1n}
.param one_read            = {zero_read + read_cycle}

* ------------------------------------------------------------------------------
* Supplies and idle lines
* ------------------------------------------------------------------------------

vsupply    VDD  0 {vdd}
vground    VSS  0 0
vnegative  VWLN 0 {vwln}
vreference VREF 0 {vdd - vref_offset}
vsense     SAE  0 0
vidle      IDLE 0 {vdd}
vlow       LOW  0 0

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

xcolumn
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15
+ RWL_0 RWL_1 RWL_2 RWL_3 RWL_4 RWL_5 RWL_6 RWL_7 RWL_8 RWL_9 RWL_10 RWL_11 RWL_12 RWL_13 RWL_14 RWL_15
+ WBL RBL PRE_B SAE VREF Q QB VDD VSS gc_column

* The 14 rows that are neither written nor read hold '1', so their read stacks
* are on and only their T3 devices, off, stand between RBL and VSS.
.ic v(xcolumn.xrow0.s)={one_level}  v(xcolumn.xrow1.s)={one_level}  v(xcolumn.xrow2.s)={one_level}
.ic v(xcolumn.xrow3.s)={one_level}  v(xcolumn.xrow4.s)={one_level}  v(xcolumn.xrow5.s)={one_level}
.ic v(xcolumn.xrow6.s)={one_level}  v(xcolumn.xrow7.s)={one_level}  v(xcolumn.xrow8.s)={one_level}
.ic v(xcolumn.xrow9.s)={one_level}  v(xcolumn.xrow10.s)={one_level} v(xcolumn.xrow11.s)={one_level}
.ic v(xcolumn.xrow12.s)={one_level} v(xcolumn.xrow13.s)={one_level}
.ic v(xcolumn.xrow14.s)={zero_level} v(xcolumn.xrow15.s)={long_hold_one_level}
.ic v(RBL)={vdd}

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* driver inputs, each the inverse of its line; a WWL input swings from VWLN to VDD
vzero_word  zero_word_input  0 pwl(0 {vwln} {input_edge} {vdd}
+    {zero_write+clear_end} {vdd} {zero_write+clear_end+input_edge} {vwln}
+    {zero_write+word_down} {vwln} {zero_write+word_down+input_edge} {vdd}
+    {zero_write+close_start} {vdd} {zero_write+close_start+input_edge} {vwln})
vone_word   one_word_input   0 pwl(0 {vwln}
+    {one_write} {vwln} {one_write+input_edge} {vdd}
+    {one_write+clear_end} {vdd} {one_write+clear_end+input_edge} {vwln}
+    {one_write+word_down} {vwln} {one_write+word_down+input_edge} {vdd}
+    {one_write+close_start} {vdd} {one_write+close_start+input_edge} {vwln})
vzero_plate zero_plate_input 0 pwl(0 {vdd}
+    {zero_write+plate_up} {vdd} {zero_write+plate_up+input_edge} 0
+    {zero_write+plate_down} 0 {zero_write+plate_down+input_edge} {vdd}
+    {zero_read+precharge_time} {vdd} {zero_read+precharge_time+input_edge} 0
+    {zero_read+precharge_time+sense_time} 0 {zero_read+precharge_time+sense_time+input_edge} {vdd})
vone_plate  one_plate_input  0 pwl(0 {vdd}
+    {one_write+plate_up} {vdd} {one_write+plate_up+input_edge} 0
+    {one_write+plate_down} 0 {one_write+plate_down+input_edge} {vdd}
+    {one_read+precharge_time} {vdd} {one_read+precharge_time+input_edge} 0
+    {one_read+precharge_time+sense_time} 0 {one_read+precharge_time+sense_time+input_edge} {vdd})
vdata       data_input       0 pwl(0 {vdd}
+    {one_write+plate_up} {vdd} {one_write+plate_up+input_edge} 0
+    {one_write+write_cycle} 0 {one_write+write_cycle+input_edge} {vdd})
vprecharge  precharge_input  0 pwl(0 0
+    {zero_read} 0 {zero_read+input_edge} {vdd}
+    {zero_read+precharge_time} {vdd} {zero_read+precharge_time+input_edge} 0
+    {zero_read+precharge_time+sense_time} 0 {zero_read+precharge_time+sense_time+input_edge} {vdd}
+    {one_read+precharge_time} {vdd} {one_read+precharge_time+input_edge} 0
+    {one_read+precharge_time+sense_time} 0 {one_read+precharge_time+sense_time+input_edge} {vdd})

* WWL drivers: 2 um pfet, 1 um nfet with its p-well at VWLN
xzero_word  zero_word_input  WWL_15 VDD VWLN VWLN inverter wp=2 wn=1
xone_word   one_word_input   WWL_14 VDD VWLN VWLN inverter wp=2 wn=1

* RWL drivers: 8 um pfet, 4 um nfet
xzero_plate zero_plate_input RWL_15 VDD VSS VSS inverter wp=8 wn=4 fp=4 fn=2
xone_plate  one_plate_input  RWL_14 VDD VSS VSS inverter wp=8 wn=4 fp=4 fn=2

* WBL driver: 4 um pfet, 2 um nfet
xdata       data_input       WBL    VDD VSS VSS inverter wp=4 wn=2 fp=2

* PRE_B driver: 4 um pfet, 2 um nfet
xprecharge  precharge_input  PRE_B  VDD VSS VSS inverter wp=4 wn=2 fp=2

* rows held: WWL at VDD, RWL at 0 V
vword0  WWL_0  IDLE 0
vword1  WWL_1  IDLE 0
vword2  WWL_2  IDLE 0
vword3  WWL_3  IDLE 0
vword4  WWL_4  IDLE 0
vword5  WWL_5  IDLE 0
vword6  WWL_6  IDLE 0
vword7  WWL_7  IDLE 0
vword8  WWL_8  IDLE 0
vword9  WWL_9  IDLE 0
vword10 WWL_10 IDLE 0
vword11 WWL_11 IDLE 0
vword12 WWL_12 IDLE 0
vword13 WWL_13 IDLE 0
vplate0  RWL_0  LOW 0
vplate1  RWL_1  LOW 0
vplate2  RWL_2  LOW 0
vplate3  RWL_3  LOW 0
vplate4  RWL_4  LOW 0
vplate5  RWL_5  LOW 0
vplate6  RWL_6  LOW 0
vplate7  RWL_7  LOW 0
vplate8  RWL_8  LOW 0
vplate9  RWL_9  LOW 0
vplate10 RWL_10 LOW 0
vplate11 RWL_11 LOW 0
vplate12 RWL_12 LOW 0
vplate13 RWL_13 LOW 0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
* two write cycles, 1 ns of hold and two read cycles
tran 5p 23n 0 10p

let supply      = v(VDD)[0]
let half_supply = supply/2
set unit        = ps

* RWL rising through VDD/2 in each read, after its write's plate rise
meas tran zero_rwl_rise when v(RWL_15)=$&half_supply rise=2
meas tran one_rwl_rise  when v(RWL_14)=$&half_supply rise=2

* storage levels in hold, 1 ns before each RWL rise, and their read peaks
let zero_hold_time = zero_rwl_rise - 1n
let one_hold_time  = one_rwl_rise - 1n
meas tran zero_hold_v      find v(xcolumn.xrow15.s) at=$&zero_hold_time
meas tran one_hold_v       find v(xcolumn.xrow14.s) at=$&one_hold_time
let zero_read_end = zero_rwl_rise + 5n
let one_read_end  = one_rwl_rise + 5n
meas tran zero_read_peak_v max v(xcolumn.xrow15.s) from=$&zero_rwl_rise to=$&zero_read_end
meas tran one_read_peak_v  max v(xcolumn.xrow14.s) from=$&one_rwl_rise to=$&one_read_end
meas tran rbl_before_zero  find v(RBL) at=$&zero_rwl_rise
meas tran rbl_before_one   find v(RBL) at=$&one_rwl_rise

* RBL's fall below VDD every 50 ps for 5 ns after RWL rises
let step = 0
while step <= 100
  let step_ps = step*50
  let at_zero = zero_rwl_rise + step*50p
  let at_one  = one_rwl_rise + step*50p
  meas tran rbl_zero find v(RBL) at=$&at_zero
  meas tran rbl_one  find v(RBL) at=$&at_one
  let zero_fall = supply - rbl_zero
  let one_fall  = supply - rbl_one
  echo rbl_fall_zero_$&step_ps$unit = $&zero_fall
  echo rbl_fall_one_$&step_ps$unit = $&one_fall
  let step = step + 1
end
.endc

.end
