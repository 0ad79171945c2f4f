v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_pair_gr.sch - nfet input pair, ABBA, in a p-tap ring} 40 -700 0 0 0.5 0.5 {}
N 120 -320 180 -320 {lab=B}
N 220 -380 220 -350 {lab=S}
N 220 -380 280 -380 {lab=S}
N 220 -320 280 -320 {lab=B}
N 220 -290 220 -260 {lab=S}
N 220 -260 280 -260 {lab=S}
N 400 -320 460 -320 {lab=GA}
N 500 -380 500 -350 {lab=DA}
N 500 -380 560 -380 {lab=DA}
N 500 -320 560 -320 {lab=B}
N 500 -290 500 -260 {lab=S}
N 500 -260 560 -260 {lab=S}
N 680 -320 740 -320 {lab=GB}
N 780 -380 780 -350 {lab=DB}
N 780 -380 840 -380 {lab=DB}
N 780 -320 840 -320 {lab=B}
N 780 -290 780 -260 {lab=S}
N 780 -260 840 -260 {lab=S}
N 960 -320 1020 -320 {lab=B}
N 1060 -380 1060 -350 {lab=S}
N 1060 -380 1120 -380 {lab=S}
N 1060 -320 1120 -320 {lab=B}
N 1060 -290 1060 -260 {lab=S}
N 1060 -260 1120 -260 {lab=S}
C {devices/ipin.sym} 80 -600 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} 80 -570 0 0 {name=p2 lab=GB}
C {devices/iopin.sym} 80 -540 0 1 {name=p3 lab=DA}
C {devices/iopin.sym} 80 -510 0 1 {name=p4 lab=DB}
C {devices/iopin.sym} 80 -480 0 1 {name=p5 lab=S}
C {devices/iopin.sym} 80 -450 0 1 {name=p6 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -320 0 0 {name=D1
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -320 0 0 {name=A
W=2
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -320 0 0 {name=B
W=2
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -320 0 0 {name=D2
W=1
L=0.5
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
C {devices/lab_pin.sym} 120 -320 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l5 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l6 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 560 -320 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l8 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l9 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l10 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l12 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 960 -320 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l16 sig_type=std_logic lab=S}
