* ------------------------------------------------------------------------------
* offset_sa_latch.spice    sa_latch stand-in netlist for bench tests
* ------------------------------------------------------------------------------
* Generated from the xschem schematic's netlist by python3 tests/stand_in.py

.subckt sa_latch RBL VREF SAE Q QB VDD VSS

* isolation pair, four fingers a side
XIA1 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIA2 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIB1 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIB2 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIA3 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIA4 FA   SAE  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIB3 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XIB4 FB   SAE  VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29

* isolation dummies
XID1 RBL  VDD  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29
XID2 RBL  VDD  RBL  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29

* tail
XT   TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0.29     nrs=0.29

* input pair, two fingers a side
XA1  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333
XA2  DA   FA   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333
XB1  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333
XB2  DB   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333

* dummy fingers
XD1  TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333
XD2  TAIL VSS  TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333

* cross-coupled pair
XPA  OUTA OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XNA  OUTA OUTB DA   VSS sky130_fd_pr__nfet_01v8_lvt L=0.3  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333
XPB  OUTB OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XNB  OUTB OUTA DB   VSS sky130_fd_pr__nfet_01v8_lvt L=0.3  W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333

* reset
XRC  DA   SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XRA  OUTA SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XRB  OUTB SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XRD  DB   SAE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625

* output inverters, Q from OUTB
XQBP QB   OUTA VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XQBN QB   OUTA VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58     nrs=0.58
XQP  Q    OUTB VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625   nrs=0.3625
XQN  Q    OUTB VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58     nrs=0.58

.ends
