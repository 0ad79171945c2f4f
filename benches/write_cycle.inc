* ------------------------------------------------------------------------------
* write_cycle.inc    write cycle, row and measurement shared by write benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd                 = 1.2
.param vwln                = -0.6

* stored levels before the write
.param one_level           = 0.70
.param fresh_one_level     = 0.68
.param long_hold_one_level = 0.82

* Each write opens with a clear pulse: WWL falls while RWL is low and every WBL
* is at 0 V, which pulls a long-held '1' from 0.82 V down to 0.66 to 0.78 V
* before the plate rises. Without it, at 1.32 V, the plate lifts that '1' to
* about 1.8 V and T1's gate oxide sees up to 2.05 V as WWL falls.
.param clear_start         = 0
.param clear_end           = 0.3n
.param plate_up            = 0.5n
.param data_start          = 0.5n
.param word_down           = 0.85n
.param close_start         = 2.3n
.param plate_down          = 2.6n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply    VDD  0 {vdd}
vground    VSS  0 0
vnegative  VWLN 0 {vwln}
vprecharge RBL  0 {vdd}

* ------------------------------------------------------------------------------
* Written row
* ------------------------------------------------------------------------------

* written cells
xdut            WWL WBL           RWL RBL VDD VSS gc3t1d
xzero           WWL WBL_ZERO      RWL RBL VDD VSS gc3t1d
xfresh_one      WWL WBL_FRESH     RWL RBL VDD VSS gc3t1d
xlong_hold_one  WWL WBL_LONG_HOLD RWL RBL VDD VSS gc3t1d

* row-mates written with '0'
xrow5           WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow6           WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow7           WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow8           WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow9           WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow10          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow11          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow12          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow13          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow14          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow15          WWL WBL_REST      RWL RBL VDD VSS gc3t1d
xrow16          WWL WBL_REST      RWL RBL VDD VSS gc3t1d

* stored levels
.ic v(xdut.s)=0 v(xzero.s)={one_level}
.ic v(xfresh_one.s)={fresh_one_level} v(xlong_hold_one.s)={long_hold_one_level}
.ic v(xrow5.s)={one_level}  v(xrow6.s)={one_level}  v(xrow7.s)={one_level}  v(xrow8.s)={one_level}
.ic v(xrow9.s)={one_level}  v(xrow10.s)={one_level} v(xrow11.s)={one_level} v(xrow12.s)={one_level}
.ic v(xrow13.s)={one_level} v(xrow14.s)={one_level} v(xrow15.s)={one_level} v(xrow16.s)={one_level}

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

xdut_column       WBL           RBL VDD VSS holding_column
xzero_column      WBL_ZERO      RBL VDD VSS holding_column
xfresh_column     WBL_FRESH     RBL VDD VSS holding_column
xlong_hold_column WBL_LONG_HOLD RBL VDD VSS holding_column

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
tran 1p 3n 0 5p

* levels
let supply      = v(VDD)[0]
let half_supply = supply/2
let one_target  = 0.9*supply
let zero_target = 0.6

* trigger and start guards, after the clear pulse
meas tran write_start         when v(WWL)=$&half_supply fall=2
meas tran write_end           when v(WWL)=$&half_supply rise=2
meas tran storage_at_start    find v(xdut.s) at=$&write_start
meas tran storage_before_peak max  v(xdut.s) from=0 to=$&write_start
meas tran zero_at_start       find v(xzero.s) at=$&write_start

* time WWL spends within 10% of its swing of VWLN in the clear
let clear_level = v(VWLN)[0] + 0.1*(supply - v(VWLN)[0])
meas tran clear_low           when v(WWL)=$&clear_level fall=1
meas tran clear_high          when v(WWL)=$&clear_level rise=1
let clear_ns = (clear_high - clear_low)*1e9
print clear_ns

if storage_before_peak >= one_target
  echo Error: the storage node crossed 0.9 VDD before WWL fell through VDD/2
else
  if one_target - storage_at_start < 0.05
    echo Error: the storage node starts less than 50 mV below 0.9 VDD
  else
    if zero_at_start - zero_target < 0.05
      echo Error: the cell written with a zero starts less than 50 mV above 0.6 V
    else

      * highest '1' and lowest '0' while WWL is low
      meas tran one_highest max v(xdut.s)  from=$&write_start to=$&write_end
      meas tran zero_lowest min v(xzero.s) from=$&write_start to=$&write_end

      * '1' write time
      if one_highest >= one_target
        meas tran one_written when v(xdut.s)=$&one_target rise=1
        let wat_ns = (one_written - write_start)*1e9
        print wat_ns
      else
        echo no wat_ns: the storage node stays below 0.9 VDD while WWL is low
      end

      * '0' write time and the later of the two
      if zero_lowest <= zero_target
        meas tran zero_written when v(xzero.s)=$&zero_target fall=1 td=$&write_start
        let wat_zero_ns = (zero_written - write_start)*1e9
        print wat_zero_ns
        if one_highest >= one_target
          let wat_full_ns = wat_ns
          if wat_zero_ns > wat_ns
            let wat_full_ns = wat_zero_ns
          end
          print wat_full_ns
        end
      else
        echo no wat_zero_ns: the storage node stays above 0.6 V while WWL is low
      end

      * T1 gate to storage node
      let oxide_dut       = vecmax(v(xdut.s) - v(WWL))
      let oxide_zero      = vecmax(v(xzero.s) - v(WWL))
      let oxide_fresh     = vecmax(v(xfresh_one.s) - v(WWL))
      let oxide_long_hold = vecmax(v(xlong_hold_one.s) - v(WWL))
      compose oxide_peaks values $&oxide_dut $&oxide_zero $&oxide_fresh $&oxide_long_hold
      let t1_oxide_peak_v = vecmax(oxide_peaks)
      print t1_oxide_peak_v
    end
  end
end
.endc

