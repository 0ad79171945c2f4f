* ------------------------------------------------------------------------------
* drivers.inc    bench driver inverter built from kit devices
* ------------------------------------------------------------------------------

.subckt inverter IN OUT HIGH LOW NBODY params: wp=1 wn=1 fp=1 fn=1
XP OUT IN HIGH HIGH  sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={fp}
XN OUT IN LOW  NBODY sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={fn}
.ends
