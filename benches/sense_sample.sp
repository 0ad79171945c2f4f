* sa_latch sampling bench
* ------------------------------------------------------------------------------
* sense_sample.sp    sampling error of sa_latch, sixteen latches on VREF
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice
.include ../build/netlist/precharge.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd             = 1.2
.param vref_offset     = 0.25
.param edge            = 50p

* VREF source at the datasheet's limits, largest resistance and least decoupling
.param vref_resistance = 10k
.param vref_decoupling = 5p

* Bit line of 16 extracted cells and its wire, 13.2 fF; with the precharge
* device 14.5 fF, on which the column's rates were measured without a latch.
.param rbl_capacitance    = 13.2f
.param column_capacitance = 14.5f

* RBL fall rates, V/ns: the fastest '1' (ff, -40 C, 1.32 V) and the '0' held
* at 0.42 V (sf, -40 C, 1.32 V), both on the extracted column
.param one_rate        = 6.28
.param zero_rate       = 1.10

* SAE at 50%, from the start of the fall
* Chosen for the rates above at tt, 27 C, 1.2 V on the extracted latch: with
* SAE held low, RBL stands 0.40 V and 0.12 V below VDD at these times. A new
* rate needs a new develop time.
.param one_develop     = 0.21n
.param zero_develop    = 0.63n

* phases
.param fall            = 0.3n
.param sense           = 4.1n

* data case of one transient, set by the control block
.param x0_reads_one     = 1
.param others_read_same = 0

* this transient's rates and times
.param others_read_one = {others_read_same*x0_reads_one+(1-others_read_same)*(1-x0_reads_one)}
.param x0_rate         = {zero_rate+x0_reads_one*(one_rate-zero_rate)}
.param other_rate      = {zero_rate+others_read_one*(one_rate-zero_rate)}
.param develop         = {zero_develop+x0_reads_one*(one_develop-zero_develop)}
.param sae_start       = {fall+develop-edge/2}
.param run_end         = {fall+develop+sense}
.csparam sae_start     = {sae_start}
.csparam run_end       = {run_end}

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------

vsupply     VDD         0    {vdd}
vground     VSS         0    0

* precharge off as the fall starts, SAE high to the end
vpre_b      PRE_B       0    pulse(0 {vdd} {fall-edge} {edge} {edge} 1 2)
vsink_on    SINK_ON     0    pulse(0 1 {fall} 1p 1p 1 2)
vsae        SAE         0    pulse(0 {vdd} {sae_start} {edge} {edge} 1 2)

* VREF source
vreference  VREF_SOURCE 0    {vdd-vref_offset}
rreference  VREF_SOURCE VREF {vref_resistance}
cdecoupling VREF        0    {vref_decoupling}

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

* Below 50 mV the sink tapers to zero, as a cell's read stack does, so that RBL
* ends the run at VSS and not far below it.
.subckt column RBL VREF SAE Q QB PRE_B SINK_ON VDD VSS params: rate=1
xprecharge RBL PRE_B VDD precharge
crbl       RBL 0     {rbl_capacitance}
bsink      RBL 0     i = {rate*1e9*column_capacitance}*v(SINK_ON)*max(0, min(1, v(RBL)/0.05))
xlatch     RBL VREF  SAE Q QB VDD VSS sa_latch
.ends

* latch under test
x0          RBL0 VREF  SAE Q QB VDD VSS sa_latch
xprecharge0 RBL0 PRE_B VDD precharge
crbl0       RBL0 0     {rbl_capacitance}
bsink0      RBL0 0     i = {x0_rate*1e9*column_capacitance}*v(SINK_ON)*max(0, min(1, v(RBL0)/0.05))

* the other fifteen latches on VREF
xcolumn1  RBL1  VREF SAE Q1  QB1  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn2  RBL2  VREF SAE Q2  QB2  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn3  RBL3  VREF SAE Q3  QB3  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn4  RBL4  VREF SAE Q4  QB4  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn5  RBL5  VREF SAE Q5  QB5  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn6  RBL6  VREF SAE Q6  QB6  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn7  RBL7  VREF SAE Q7  QB7  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn8  RBL8  VREF SAE Q8  QB8  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn9  RBL9  VREF SAE Q9  QB9  PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn10 RBL10 VREF SAE Q10 QB10 PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn11 RBL11 VREF SAE Q11 QB11 PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn12 RBL12 VREF SAE Q12 QB12 PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn13 RBL13 VREF SAE Q13 QB13 PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn14 RBL14 VREF SAE Q14 QB14 PRE_B SINK_ON VDD VSS column rate={other_rate}
xcolumn15 RBL15 VREF SAE Q15 QB15 PRE_B SINK_ON VDD VSS column rate={other_rate}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
let missing          = 0
let undecided        = 0
let worst            = 0
let worst_from_start = 0
let worst_kick       = 0

foreach x0_reads_one 1 0
  foreach others_read_same 0 1
    if $x0_reads_one = 1
      set data = one
    else
      set data = zero
    end
    if $others_read_same = 1
      set pattern = same
    else
      set pattern = opposite
    end
    set case = {$data}_{$pattern}
    alterparam x0_reads_one = $x0_reads_one
    alterparam others_read_same = $others_read_same
    reset
    tran 5p $&run_end

    * levels
    let supply    = v(VDD)[0]
    let reference = v(VREF_SOURCE)[0]
    let tenth     = 0.1*supply
    let half      = 0.5*supply
    let ninety    = 0.9*supply

    * decision at the end of the sense phase, one output high and the other low
    let last = length(time) - 1
    if $x0_reads_one = 1
      let decided = (v(Q)[last] gt ninety) and (v(QB)[last] lt tenth)
    else
      let decided = (v(QB)[last] gt ninety) and (v(Q)[last] lt tenth)
    end
    let x0_decided_{$case} = decided
    print x0_decided_{$case}
    if decided = 0
      echo Error: $case: x0 did not read its data by the end of the sense phase
      let undecided = undecided + 1
    end

    * SAE at 50%, and the freeze as SAE reaches 90%, when the isolation devices are off
    * A measure that finds nothing leaves the value set before it, so each time
    * starts at -1 and a failed one is caught below.
    let sae_half = -1
    let freeze   = -1
    meas tran sae_half when v(SAE)=$&half rise=1
    meas tran freeze when v(SAE)=$&ninety rise=1

    if sae_half < 0 or freeze < sae_half
      echo Error: $case: no freeze moment after SAE at 50%
      let missing = missing + 1
    else

      * held nodes at the freeze, inputs at SAE 50% and as SAE starts to rise
      * SAE's edge kicks RBL and VREF through the isolation devices before it
      * reaches 50%, so the inputs are also read at the edge's start.
      meas tran fa_held find v(x0.fa) at=$&freeze
      meas tran fb_held find v(x0.fb) at=$&freeze
      meas tran rbl_sampled find v(RBL0) at=$&sae_half
      meas tran vref_sampled find v(VREF) at=$&sae_half
      meas tran rbl_start find v(RBL0) at=$&sae_start
      meas tran vref_start find v(VREF) at=$&sae_start
      meas tran vref_highest max v(VREF) from=$&sae_half to=$&freeze
      meas tran vref_lowest min v(VREF) from=$&sae_half to=$&freeze

      * errors, VREF side and kick
      let error            = 1000*((fa_held - fb_held) - (rbl_sampled - vref_sampled))
      let error_from_start = 1000*((fa_held - fb_held) - (rbl_start - vref_start))
      let kick             = 1000*(vref_highest - reference)
      if abs(vref_lowest - reference) > abs(vref_highest - reference)
        let kick = 1000*(vref_lowest - reference)
      end
      let sample_error_{$case}_mv            = error
      let sample_error_from_start_{$case}_mv = error_from_start
      let held_difference_{$case}_mv         = 1000*(fa_held - fb_held)
      let rbl_minus_vref_{$case}_mv          = 1000*(rbl_sampled - vref_sampled)
      let rbl_minus_vref_start_{$case}_mv    = 1000*(rbl_start - vref_start)
      let fb_lift_{$case}_mv                 = 1000*(fb_held - vref_sampled)
      let vref_kick_{$case}_mv               = kick
      print sample_error_{$case}_mv sample_error_from_start_{$case}_mv held_difference_{$case}_mv
      print rbl_minus_vref_{$case}_mv rbl_minus_vref_start_{$case}_mv
      print fb_lift_{$case}_mv vref_kick_{$case}_mv

      * worst so far, sign kept
      if abs(kick) > abs(worst_kick)
        let worst_kick = kick
      end
      if decided = 1 and abs(error) > abs(worst)
        let worst = error
      end
      if decided = 1 and abs(error_from_start) > abs(worst_from_start)
        let worst_from_start = error_from_start
      end
    end
  end
end

* worst of the four transients
let x0_decided = undecided eq 0
print x0_decided
if missing > 0
  echo Error: no sample errors and no vref_kick_mv: $&missing of 4 transients have no freeze moment
else
  let vref_kick_mv = worst_kick
  print vref_kick_mv
  if undecided > 0
    echo Error: no sample_error_mv or sample_error_from_start_mv: x0 misread $&undecided of 4 transients
  else
    let sample_error_mv            = worst
    let sample_error_from_start_mv = worst_from_start
    print sample_error_mv sample_error_from_start_mv
  end
end
.endc

.end
