* ------------------------------------------------------------------------------
* offset_sa_latch.spice    sa_latch stand-in netlist for bench tests
* ------------------------------------------------------------------------------
* Generated from the xschem schematic's netlist by python3 tests/stand_in.py

.subckt sa_latch RBL VREF SAE Q QB VDD VSS

* SAE inverters, SAED from SAE through SAEB
XEP1 SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XEN1 SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XEP2 SAED SAEB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XEN2 SAED SAEB VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* isolation pair, four fingers a side
XIA1 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIA2 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIB1 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIB2 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIA3 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIA4 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIB3 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XIB4 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* isolation dummies
XID1 RBL  VDD  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XID2 RBL  VDD  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* tail
XT   TAIL SAED VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* input pair, four fingers a side
XA1  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XA2  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XA3  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XA4  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XB1  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XB2  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XB3  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XB4  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* dummy fingers
XD1  TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XD2  TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* cross-coupled pair
XPA  OUTA OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XNA  OUTA OUTB DA   VSS sky130_fd_pr__nfet_01v8_lvt L=0.3  W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB  OUTB OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XNB  OUTB OUTA DB   VSS sky130_fd_pr__nfet_01v8_lvt L=0.3  W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* reset
XRC  DA   SAED VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XRA  OUTA SAED VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XRB  OUTB SAED VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XRD  DB   SAED VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29

* output inverters, Q from OUTB
XQBP QB   OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XQBN QB   OUTA VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58  nrs=0.58
XQP  Q    OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29  nrs=0.29
XQN  Q    OUTB VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58  nrs=0.58

.ends
