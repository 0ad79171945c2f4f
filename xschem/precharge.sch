v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch - read bit line precharge of one column} 40 -700 0 0 0.5 0.5 {}
N 200 -480 260 -480 {lab=PRE_B}
N 300 -540 300 -510 {lab=VDD}
N 300 -540 360 -540 {lab=VDD}
N 300 -480 360 -480 {lab=VDD}
N 300 -450 300 -420 {lab=RBL}
N 300 -420 360 -420 {lab=RBL}
C {devices/iopin.sym} 80 -600 0 1 {name=p1 lab=RBL}
C {devices/ipin.sym} 80 -570 0 0 {name=p2 lab=PRE_B}
C {devices/iopin.sym} 80 -540 0 1 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -480 0 0 {name=P1
W=4
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l1 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l4 sig_type=std_logic lab=RBL}
