* ------------------------------------------------------------------------------
* offset_sa_latch.spice    sa_latch stand-in netlist for bench tests
* ------------------------------------------------------------------------------

.subckt sa_latch RBL VREF SAE Q QB VDD VSS

* tail
XT  TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1

* input pair, four fingers a side
XA1 DA   RBL  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XA2 DA   RBL  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XA3 DA   RBL  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XA4 DA   RBL  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XB1 DB   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XB2 DB   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XB3 DB   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XB4 DB   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1

* dummy fingers
XD1 TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1
XD2 TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1

* cross-coupled pair
XNA OUTA OUTB DA   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1
XNB OUTB OUTA DB   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1
XPA OUTA OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1
XPB OUTB OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1

* reset
XRA OUTA SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XRB OUTB SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XRC DA   SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XRD DB   SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1

* output inverters, Q from OUTB
XQP  Q   OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1
XQN  Q   OUTB VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5  nf=1
XQBP QB  OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1
XQBN QB  OUTA VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5  nf=1

.ends
