* sa_latch sense bench
* ------------------------------------------------------------------------------
* sense.sp    reset level, firing and energy of sa_latch, RBL below VREF
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/netlist/sa_latch.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd         = 1.2
.param common      = {vdd - 0.25}
.param below       = 0.03
.param below_small = 0.005
.param fire        = 0.5n
.param edge        = 50p
.param width       = 10n
.param period      = 20n

* Read the fired outputs 4.1 ns after SAE crosses 50%, because the sense phase
* ends 5 ns after RWL rises and SAE fires up to 0.9 ns after RWL at ss.
.param sense_end   = 4.1n

* values the control block reads
.csparam read_at     = {fire + edge/2 + sense_end}
.csparam period      = {period}
.csparam below_small = {below_small}
.csparam sae_high    = {fire + edge + width/2}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

vsupply VDD  0 {vdd}
vground VSS  0 0
vref    VREF 0 {common}
vrbl    RBL  0 {common - below}
vsae    SAE  0 pulse(0 {vdd} {fire} {edge} {edge} {width} {period})

xdut RBL VREF SAE Q QB VDD VSS sa_latch

.control

* ------------------------------------------------------------------------------
* RBL 30 mV below VREF, one firing and its reset
* ------------------------------------------------------------------------------

tran 5p $&period

* levels
let supply = v(VDD)[0]
let tenth  = 0.1*supply
let half   = 0.5*supply
let ninety = 0.9*supply

* reset, as SAE starts to rise
meas tran sae_start when v(SAE)=$&tenth rise=1
meas tran q_reset_v find v(Q) at=$&sae_start

* fired, at the end of the sense phase, where the offset bench decides
meas tran q_read  find v(Q)  at=$&read_at
meas tran qb_read find v(QB) at=$&read_at
if q_read < ninety & qb_read < ninety
  echo Error: neither Q nor QB is past 90% of VDD at the end of the sense phase
else
  if q_read >= ninety & qb_read >= ninety
    echo Error: Q and QB are both past 90% of VDD at the end of the sense phase
  else
    let q_fired_fraction = q_read/supply
    let qb_fired_v       = qb_read
    print q_fired_fraction qb_fired_v
  end
end

* SAE at 50% to Q at 90%, inside the sense phase
meas tran sae_rise when v(SAE)=$&half   rise=1
meas tran q_risen  when v(Q)=$&ninety rise=1 to=$&read_at
let sense_delay_ns = (q_risen - sae_rise)*1e9
print sense_delay_ns

* energy drawn from VDD over the firing and its reset
* In a run at tt, 27 C, 1.2 V, TAIL had regained only 0.51 V of the 0.76 V it
* started from by the end of the period, because only the pair's subthreshold
* current lifts it, and the next firing drew 0.7 fJ more than this one.
let power = -i(vsupply)*v(VDD)
meas tran firing_energy integ power from=0 to=$&period
let firing_energy_fj = 1e15*firing_energy
print firing_energy_fj

* SAE's charge as it rises, which its driver draws from VDD
let sae_current = -i(vsae)
meas tran sae_charge integ sae_current from=0 to=$&sae_high
let sae_energy_fj   = 1e15*sae_charge*supply
let sense_energy_fj = firing_energy_fj + sae_energy_fj
print sae_energy_fj sense_energy_fj

* ------------------------------------------------------------------------------
* RBL 5 mV below VREF, to the end of the sense phase
* ------------------------------------------------------------------------------

alterparam below = $&below_small
reset
tran 5p $&read_at

* SAE at 50% to Q at 90%
let ninety = 0.9*v(VDD)[0]
let half   = 0.5*v(VDD)[0]
meas tran sae_rise_5mv when v(SAE)=$&half   rise=1
meas tran q_risen_5mv  when v(Q)=$&ninety rise=1
let sense_delay_5mv_ns = (q_risen_5mv - sae_rise_5mv)*1e9
print sense_delay_5mv_ns
.endc

.end
