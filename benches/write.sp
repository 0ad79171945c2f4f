* gc3t1d write bench
* ------------------------------------------------------------------------------
* write.sp    write access of gc3t1d in a 16x16 slice, testbench drivers
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/gc3t1d.spice
.option gmin=1e-15 abstol=1e-15
.include write_cycle.inc

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

.include drivers.inc

.param input_edge = 50p

* driver inputs
vword  word_input  0 pwl(0 {vwln}
+                        {clear_start+input_edge} {vdd} {clear_end} {vdd} {clear_end+input_edge} {vwln}
+                        {word_down} {vwln} {word_down+input_edge} {vdd} {close_start} {vdd} {close_start+input_edge} {vwln})
vplate plate_input 0 pulse({vdd} 0 {plate_up} {input_edge} {input_edge} {plate_down-plate_up-input_edge} 1)
vdata  data_input  0 pulse({vdd} 0 {data_start} {input_edge} {input_edge} 1 1)
vzero  zero_input  0 {vdd}

* WWL driver: 2 um pfet, 1 um nfet with its p-well at VWLN
xword_driver      word_input  WWL           VDD VWLN VWLN inverter wp=2 wn=1

* RWL driver: 8 um pfet, 4 um nfet
xplate_driver     plate_input RWL           VDD VSS  VSS  inverter wp=8 wn=4 fp=4 fn=2

* WBL drivers: 4 um pfet, 2 um nfet
xdata_driver      data_input  WBL           VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xzero_driver      zero_input  WBL_ZERO      VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xfresh_driver     data_input  WBL_FRESH     VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xlong_hold_driver data_input  WBL_LONG_HOLD VDD VSS  VSS  inverter wp=4 wn=2 fp=2
xrest_driver      zero_input  WBL_REST      VDD VSS  VSS  inverter wp=4 wn=2 fp=2

.end
