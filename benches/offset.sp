* sa_latch offset bench
* ------------------------------------------------------------------------------
* offset.sp    input offset of sa_latch, bisection and DC sweep
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param vd     = 0
.param common = {vdd - 0.15}
.param fire   = 0.5n
.param edge   = 50p

* The drains stand near VDD - 0.5 V when the cross-coupled nfets turn on and
* DA and DB are furthest apart, so the DC sweep holds them there.
.param force  = {vdd - 0.5}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0    {vdd}
vground VSS  0    0
vref    VREF 0    {common}
vinput  RBL  VREF {vd}
vsae    SAE  0    dc 0 pulse(0 {vdd} {fire} {edge} {edge} 10n 20n)

xdut RBL VREF SAE Q QB VDD VSS sa_latch

* drain forcing
* At 1 Tohm the forcing leaks under 2 pA, against tens of uA in the pair, so it
* is left in place through the bisection and lowered to 1 ohm for the sweep.
vforce_da FORCE_DA 0        {force}
vforce_db FORCE_DB 0        {force}
rforce_da xdut.da  FORCE_DA 1e12
rforce_db xdut.db  FORCE_DB 1e12

.control

* bisection over +-128 mV
* offset_mv > 0: the latch reads RBL below VREF until RBL is offset_mv above it.
let low  = -0.128
let high = 0.128
let step = 0
while step < 8
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset

  * A 1 mV input takes 1.9 ns from SAE at 50% to Q and QB half a supply apart
  * at ss, 85 C, 1.08 V, so the decision is read 3 ns after SAE rises.
  tran 5p 3.5n
  let last   = length(v(q)) - 1
  let q_end  = v(q)[last]
  let qb_end = v(qb)[last]
  if q_end > qb_end
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(low + high)/2
print offset_mv

* DC sweep of the pair, SAE high and the drains forced
let supply = v(VDD)[0]
alter vsae dc = $&supply
alter rforce_da = 1
alter rforce_db = 1
dc vinput -0.128 0.128 1m

* sweep file, in the run folder
let vd         = v(RBL) - v(VREF)
let da_current = -i(vforce_da)
let db_current = -i(vforce_db)
set wr_singlescale
set wr_vecnames
wrdata offset_sweep.txt vd da_current db_current
.endc

.end
