* precharge bench
* ------------------------------------------------------------------------------
* precharge.sp    RBL restore of one column in the precharge phase
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/gc3t1d.spice
.include ../build/netlist/sa_latch.spice
.include ../build/netlist/precharge.spice
.include drivers.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd             = 1.2
.param vref_offset     = 0.15

* stored '1' in hold
.param one_level       = 0.7

* PRE_B driver input
.param input_edge      = 50p
.param precharge_start = 0.2n

* ------------------------------------------------------------------------------
* Supplies and idle lines
* ------------------------------------------------------------------------------

vsupply     VDD  0 {vdd}
vground     VSS  0 0
vreference  VREF 0 {vdd-vref_offset}
vsense      SAE  0 0
vwrite_word WWL  0 {vdd}
vwrite_bit  WBL  0 0
vread_word  RWL  0 0

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

* 16 cells on RBL, every read word line low
xrow0  WWL WBL RWL RBL VDD VSS gc3t1d
xrow1  WWL WBL RWL RBL VDD VSS gc3t1d
xrow2  WWL WBL RWL RBL VDD VSS gc3t1d
xrow3  WWL WBL RWL RBL VDD VSS gc3t1d
xrow4  WWL WBL RWL RBL VDD VSS gc3t1d
xrow5  WWL WBL RWL RBL VDD VSS gc3t1d
xrow6  WWL WBL RWL RBL VDD VSS gc3t1d
xrow7  WWL WBL RWL RBL VDD VSS gc3t1d
xrow8  WWL WBL RWL RBL VDD VSS gc3t1d
xrow9  WWL WBL RWL RBL VDD VSS gc3t1d
xrow10 WWL WBL RWL RBL VDD VSS gc3t1d
xrow11 WWL WBL RWL RBL VDD VSS gc3t1d
xrow12 WWL WBL RWL RBL VDD VSS gc3t1d
xrow13 WWL WBL RWL RBL VDD VSS gc3t1d
xrow14 WWL WBL RWL RBL VDD VSS gc3t1d
xrow15 WWL WBL RWL RBL VDD VSS gc3t1d

* Every cell holds a '1', so every T2 is on and every T3 leaks from RBL to VSS.
.ic v(xrow0.s)={one_level}  v(xrow1.s)={one_level}  v(xrow2.s)={one_level}  v(xrow3.s)={one_level}
.ic v(xrow4.s)={one_level}  v(xrow5.s)={one_level}  v(xrow6.s)={one_level}  v(xrow7.s)={one_level}
.ic v(xrow8.s)={one_level}  v(xrow9.s)={one_level}  v(xrow10.s)={one_level} v(xrow11.s)={one_level}
.ic v(xrow12.s)={one_level} v(xrow13.s)={one_level} v(xrow14.s)={one_level} v(xrow15.s)={one_level}

* sense latch input
xsa_latch RBL VREF SAE Q QB VDD VSS sa_latch

* precharge device, RBL from 0 V
xprecharge RBL PRE_B VDD precharge
.ic v(RBL)=0

* ------------------------------------------------------------------------------
* PRE_B driver
* ------------------------------------------------------------------------------

* Gates of the other 15 data columns and the replica column. Their RBLs sit at
* VDD, so the Miller charge of columns restoring at the same time is left out.
.subckt other_columns PRE_B VDD
x1  VDD PRE_B VDD precharge
x2  VDD PRE_B VDD precharge
x3  VDD PRE_B VDD precharge
x4  VDD PRE_B VDD precharge
x5  VDD PRE_B VDD precharge
x6  VDD PRE_B VDD precharge
x7  VDD PRE_B VDD precharge
x8  VDD PRE_B VDD precharge
x9  VDD PRE_B VDD precharge
x10 VDD PRE_B VDD precharge
x11 VDD PRE_B VDD precharge
x12 VDD PRE_B VDD precharge
x13 VDD PRE_B VDD precharge
x14 VDD PRE_B VDD precharge
x15 VDD PRE_B VDD precharge
x16 VDD PRE_B VDD precharge
.ends

xother_columns PRE_B VDD other_columns

* 8 um pfet, 4 um nfet
vprecharge_input  precharge_input 0 pulse(0 {vdd} {precharge_start} {input_edge} {input_edge} 1 2)
xprecharge_driver precharge_input PRE_B VDD VSS VSS inverter wp=8 wn=4 fp=4 fn=2

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
tran 1p 6n 0 5p

* levels
let supply        = v(VDD)[0]
let half_supply   = supply/2
let restore_level = supply - 0.01
let run_end       = time[length(time)-1]
print supply

if vecmin(v(PRE_B)) > half_supply
  echo Error: PRE_B stays above VDD/2 through the run
else

  * 2 ns precharge phase from PRE_B falling through VDD/2
  meas tran precharge_begin when v(PRE_B)=$&half_supply fall=1
  let phase_end = precharge_begin + 2e-9
  if phase_end > run_end
    echo Error: the run ends before the precharge phase does
  else
    meas tran rbl_at_start find v(RBL) at=$&precharge_begin
    meas tran rbl_at_end   find v(RBL) at=$&phase_end
    * Round to 1 uV, the simulator's voltage tolerance, so that noise below it
    * does not print as a negative deficit.
    let rbl_deficit_mv = 0.001*floor(1e6*(supply - rbl_at_end) + 0.5)
    print rbl_deficit_mv

    * time to within 10 mV of VDD, left out where the run ends short of it
    meas tran rbl_lowest min v(RBL) from=$&precharge_begin
    let rbl_final = v(RBL)[length(v(RBL))-1]
    if rbl_lowest >= restore_level
      let rbl_restore_ns = 0
      print rbl_restore_ns
    else
      if rbl_final < restore_level
        echo no rbl_restore_ns: RBL ends the run more than 10 mV below VDD
      else
        meas tran rbl_restored when v(RBL)=$&restore_level cross=last
        let rbl_restore_ns = (rbl_restored - precharge_begin)*1e9
        print rbl_restore_ns
      end
    end
  end
end
.endc

.end
