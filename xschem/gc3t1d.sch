v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc3t1d.sch - 3T1D gain-cell bitcell} 40 -700 0 0 0.5 0.5 {}
N 200 -480 260 -480 {lab=WWL}
N 300 -540 300 -510 {lab=WBL}
N 300 -540 360 -540 {lab=WBL}
N 300 -480 360 -480 {lab=VDD}
N 300 -450 300 -240 {lab=S}
N 300 -240 420 -240 {lab=S}
N 420 -240 720 -240 {lab=S}
N 420 -360 420 -240 {lab=S}
N 420 -360 460 -360 {lab=S}
N 500 -410 500 -390 {lab=RWL}
N 500 -410 560 -410 {lab=RWL}
N 500 -330 500 -310 {lab=RWL}
N 500 -310 560 -310 {lab=RWL}
N 500 -360 560 -360 {lab=VSS}
N 660 -360 720 -360 {lab=RWL}
N 760 -420 760 -390 {lab=RBL}
N 760 -420 820 -420 {lab=RBL}
N 760 -360 820 -360 {lab=VSS}
N 760 -330 760 -270 {lab=X}
N 760 -240 820 -240 {lab=VSS}
N 760 -210 760 -180 {lab=VSS}
N 760 -180 820 -180 {lab=VSS}
C {devices/ipin.sym} 80 -600 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} 80 -570 0 1 {name=p2 lab=WBL}
C {devices/ipin.sym} 80 -540 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 80 -510 0 1 {name=p4 lab=RBL}
C {devices/iopin.sym} 80 -480 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 80 -450 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 -480 0 0 {name=T1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -360 0 0 {name=D1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -240 0 0 {name=T2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -360 0 0 {name=T3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l1 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l2 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -410 0 1 {name=l4 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l5 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l7 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l8 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -240 0 0 {name=l12 sig_type=std_logic lab=S}
C {devices/lab_wire.sym} 760 -300 0 0 {name=l13 sig_type=std_logic lab=X}
