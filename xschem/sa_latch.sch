v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_latch.sch - StrongARM sense latch with isolated inputs, RBL against VREF} -400 -1400 0 0 0.5 0.5 {}
N 40 -1000 100 -1000 {lab=SAE}
N 140 -1060 140 -1030 {lab=VDD}
N 140 -1060 200 -1060 {lab=VDD}
N 140 -1000 200 -1000 {lab=VDD}
N 140 -970 140 -940 {lab=DA}
N 140 -940 200 -940 {lab=DA}
N 320 -1000 380 -1000 {lab=SAE}
N 420 -1060 420 -1030 {lab=VDD}
N 420 -1060 480 -1060 {lab=VDD}
N 420 -1000 480 -1000 {lab=VDD}
N 420 -970 420 -940 {lab=OUTA}
N 420 -940 480 -940 {lab=OUTA}
N 820 -1000 880 -1000 {lab=SAE}
N 780 -1060 780 -1030 {lab=VDD}
N 720 -1060 780 -1060 {lab=VDD}
N 720 -1000 780 -1000 {lab=VDD}
N 780 -970 780 -940 {lab=OUTB}
N 720 -940 780 -940 {lab=OUTB}
N 1100 -1000 1160 -1000 {lab=SAE}
N 1060 -1060 1060 -1030 {lab=VDD}
N 1000 -1060 1060 -1060 {lab=VDD}
N 1000 -1000 1060 -1000 {lab=VDD}
N 1060 -970 1060 -940 {lab=DB}
N 1000 -940 1060 -940 {lab=DB}
N 420 -840 420 -810 {lab=VDD}
N 420 -840 480 -840 {lab=VDD}
N 420 -780 480 -780 {lab=VDD}
N 420 -750 420 -710 {lab=OUTA}
N 420 -710 420 -670 {lab=OUTA}
N 420 -710 480 -710 {lab=OUTA}
N 420 -640 480 -640 {lab=VSS}
N 420 -610 420 -580 {lab=DA}
N 420 -580 480 -580 {lab=DA}
N 340 -780 380 -780 {lab=OUTB}
N 340 -640 380 -640 {lab=OUTB}
N 340 -780 340 -710 {lab=OUTB}
N 340 -710 340 -640 {lab=OUTB}
N 280 -710 340 -710 {lab=OUTB}
N 780 -840 780 -810 {lab=VDD}
N 720 -840 780 -840 {lab=VDD}
N 720 -780 780 -780 {lab=VDD}
N 780 -750 780 -710 {lab=OUTB}
N 780 -710 780 -670 {lab=OUTB}
N 720 -710 780 -710 {lab=OUTB}
N 720 -640 780 -640 {lab=VSS}
N 780 -610 780 -580 {lab=DB}
N 720 -580 780 -580 {lab=DB}
N 820 -780 860 -780 {lab=OUTA}
N 820 -640 860 -640 {lab=OUTA}
N 860 -780 860 -710 {lab=OUTA}
N 860 -710 860 -640 {lab=OUTA}
N 860 -710 920 -710 {lab=OUTA}
N 40 -440 100 -440 {lab=FA}
N 140 -500 140 -470 {lab=DA}
N 140 -500 200 -500 {lab=DA}
N 140 -440 200 -440 {lab=VSS}
N 140 -410 140 -380 {lab=TAIL}
N 140 -380 200 -380 {lab=TAIL}
N 320 -440 380 -440 {lab=FA}
N 420 -500 420 -470 {lab=DA}
N 420 -500 480 -500 {lab=DA}
N 420 -440 480 -440 {lab=VSS}
N 420 -410 420 -380 {lab=TAIL}
N 420 -380 480 -380 {lab=TAIL}
N 820 -440 880 -440 {lab=FB}
N 780 -500 780 -470 {lab=DB}
N 720 -500 780 -500 {lab=DB}
N 720 -440 780 -440 {lab=VSS}
N 780 -410 780 -380 {lab=TAIL}
N 720 -380 780 -380 {lab=TAIL}
N 1100 -440 1160 -440 {lab=FB}
N 1060 -500 1060 -470 {lab=DB}
N 1000 -500 1060 -500 {lab=DB}
N 1000 -440 1060 -440 {lab=VSS}
N 1060 -410 1060 -380 {lab=TAIL}
N 1000 -380 1060 -380 {lab=TAIL}
N 40 -80 100 -80 {lab=VSS}
N 140 -140 140 -110 {lab=TAIL}
N 140 -140 200 -140 {lab=TAIL}
N 140 -80 200 -80 {lab=VSS}
N 140 -50 140 -20 {lab=TAIL}
N 140 -20 200 -20 {lab=TAIL}
N 520 -80 580 -80 {lab=SAE}
N 620 -140 620 -110 {lab=TAIL}
N 620 -140 680 -140 {lab=TAIL}
N 620 -80 680 -80 {lab=VSS}
N 620 -50 620 -20 {lab=VSS}
N 620 -20 680 -20 {lab=VSS}
N 1100 -80 1160 -80 {lab=VSS}
N 1060 -140 1060 -110 {lab=TAIL}
N 1000 -140 1060 -140 {lab=TAIL}
N 1000 -80 1060 -80 {lab=VSS}
N 1060 -50 1060 -20 {lab=TAIL}
N 1000 -20 1060 -20 {lab=TAIL}
N -220 -840 -220 -810 {lab=VDD}
N -220 -840 -160 -840 {lab=VDD}
N -220 -780 -160 -780 {lab=VDD}
N -220 -750 -220 -710 {lab=QB}
N -220 -710 -220 -670 {lab=QB}
N -220 -710 -160 -710 {lab=QB}
N -220 -640 -160 -640 {lab=VSS}
N -220 -610 -220 -580 {lab=VSS}
N -220 -580 -160 -580 {lab=VSS}
N -300 -780 -260 -780 {lab=OUTA}
N -300 -640 -260 -640 {lab=OUTA}
N -300 -780 -300 -710 {lab=OUTA}
N -300 -710 -300 -640 {lab=OUTA}
N -360 -710 -300 -710 {lab=OUTA}
N 1420 -840 1420 -810 {lab=VDD}
N 1360 -840 1420 -840 {lab=VDD}
N 1360 -780 1420 -780 {lab=VDD}
N 1420 -750 1420 -710 {lab=Q}
N 1420 -710 1420 -670 {lab=Q}
N 1360 -710 1420 -710 {lab=Q}
N 1360 -640 1420 -640 {lab=VSS}
N 1420 -610 1420 -580 {lab=VSS}
N 1360 -580 1420 -580 {lab=VSS}
N 1460 -780 1500 -780 {lab=OUTB}
N 1460 -640 1500 -640 {lab=OUTB}
N 1500 -780 1500 -710 {lab=OUTB}
N 1500 -710 1500 -640 {lab=OUTB}
N 1500 -710 1560 -710 {lab=OUTB}
N 100 -1700 40 -1700 {lab=SAE}
N 140 -1730 140 -1760 {lab=RBL}
N 140 -1760 200 -1760 {lab=RBL}
N 140 -1700 200 -1700 {lab=VDD}
N 140 -1670 140 -1640 {lab=FA}
N 140 -1640 200 -1640 {lab=FA}
N 380 -1700 320 -1700 {lab=SAE}
N 420 -1730 420 -1760 {lab=RBL}
N 420 -1760 480 -1760 {lab=RBL}
N 420 -1700 480 -1700 {lab=VDD}
N 420 -1670 420 -1640 {lab=FA}
N 420 -1640 480 -1640 {lab=FA}
N 820 -1700 880 -1700 {lab=SAE}
N 780 -1730 780 -1760 {lab=VREF}
N 780 -1760 720 -1760 {lab=VREF}
N 780 -1700 720 -1700 {lab=VDD}
N 780 -1670 780 -1640 {lab=FB}
N 780 -1640 720 -1640 {lab=FB}
N 1100 -1700 1160 -1700 {lab=SAE}
N 1060 -1730 1060 -1760 {lab=VREF}
N 1060 -1760 1000 -1760 {lab=VREF}
N 1060 -1700 1000 -1700 {lab=VDD}
N 1060 -1670 1060 -1640 {lab=FB}
N 1060 -1640 1000 -1640 {lab=FB}
N 100 -1900 40 -1900 {lab=VDD}
N 140 -1930 140 -1960 {lab=RBL}
N 140 -1960 200 -1960 {lab=RBL}
N 140 -1900 200 -1900 {lab=VDD}
N 140 -1870 140 -1840 {lab=RBL}
N 140 -1840 200 -1840 {lab=RBL}
N 1100 -1900 1160 -1900 {lab=VDD}
N 1060 -1930 1060 -1960 {lab=RBL}
N 1060 -1960 1000 -1960 {lab=RBL}
N 1060 -1900 1000 -1900 {lab=VDD}
N 1060 -1870 1060 -1840 {lab=RBL}
N 1060 -1840 1000 -1840 {lab=RBL}
N 100 -1500 40 -1500 {lab=SAE}
N 140 -1530 140 -1560 {lab=RBL}
N 140 -1560 200 -1560 {lab=RBL}
N 140 -1500 200 -1500 {lab=VDD}
N 140 -1470 140 -1440 {lab=FA}
N 140 -1440 200 -1440 {lab=FA}
N 380 -1500 320 -1500 {lab=SAE}
N 420 -1530 420 -1560 {lab=RBL}
N 420 -1560 480 -1560 {lab=RBL}
N 420 -1500 480 -1500 {lab=VDD}
N 420 -1470 420 -1440 {lab=FA}
N 420 -1440 480 -1440 {lab=FA}
N 820 -1500 880 -1500 {lab=SAE}
N 780 -1530 780 -1560 {lab=VREF}
N 780 -1560 720 -1560 {lab=VREF}
N 780 -1500 720 -1500 {lab=VDD}
N 780 -1470 780 -1440 {lab=FB}
N 780 -1440 720 -1440 {lab=FB}
N 1100 -1500 1160 -1500 {lab=SAE}
N 1060 -1530 1060 -1560 {lab=VREF}
N 1060 -1560 1000 -1560 {lab=VREF}
N 1060 -1500 1000 -1500 {lab=VDD}
N 1060 -1470 1060 -1440 {lab=FB}
N 1060 -1440 1000 -1440 {lab=FB}
C {devices/ipin.sym} -360 -1300 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -360 -1270 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -360 -1240 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -360 -1210 0 1 {name=p4 lab=Q}
C {devices/opin.sym} -360 -1180 0 1 {name=p5 lab=QB}
C {devices/iopin.sym} -360 -1150 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -360 -1120 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -1000 0 0 {name=RC
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1000 0 0 {name=RA
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1000 0 1 {name=RB
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1000 0 1 {name=RD
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -780 0 0 {name=PA
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -640 0 0 {name=NA
W=1.5
L=0.3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -780 0 1 {name=PB
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -640 0 1 {name=NB
W=1.5
L=0.3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -440 0 0 {name=A1
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -440 0 0 {name=A2
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -440 0 1 {name=B1
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -440 0 1 {name=B2
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -80 0 0 {name=D1
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -80 0 0 {name=T
W=1
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -80 0 1 {name=D2
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -780 0 0 {name=QBP
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -640 0 0 {name=QBN
W=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -780 0 1 {name=QP
W=0.8
L=0.35
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -640 0 1 {name=QN
W=0.5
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
C {devices/lab_pin.sym} 40 -1000 0 0 {name=l1 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 200 -1060 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -1000 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -940 0 1 {name=l4 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l5 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 -1060 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1000 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -940 0 1 {name=l8 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 880 -1000 0 1 {name=l9 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 720 -1060 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -940 0 0 {name=l12 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1160 -1000 0 1 {name=l13 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1000 -1060 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1000 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -940 0 0 {name=l16 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -780 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -710 0 1 {name=l19 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -580 0 1 {name=l21 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 280 -710 0 0 {name=l22 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 -840 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -780 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -710 0 0 {name=l25 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -580 0 0 {name=l27 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 920 -710 0 1 {name=l28 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 40 -440 0 0 {name=l29 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l30 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 200 -440 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l33 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l34 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 880 -440 0 1 {name=l45 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l46 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l48 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1160 -440 0 1 {name=l49 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l50 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l52 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l64 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l65 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 680 -140 0 1 {name=l66 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l70 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l72 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -160 -840 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -780 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -710 0 1 {name=l75 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -160 -640 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 -580 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -710 0 0 {name=l78 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 1360 -840 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -780 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -710 0 0 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -580 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 -710 0 1 {name=l84 sig_type=std_logic lab=OUTB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -1700 0 0 {name=IA1
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1700 0 0 {name=IA2
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1700 0 1 {name=IB1
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1700 0 1 {name=IB2
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -1900 0 0 {name=ID1
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1900 0 1 {name=ID2
W=1
L=0.35
nf=1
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
C {devices/lab_pin.sym} 40 -1700 0 0 {name=l85 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 200 -1760 0 1 {name=l86 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 200 -1700 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -1640 0 1 {name=l88 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 320 -1700 0 0 {name=l89 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 -1760 0 1 {name=l90 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 -1700 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1640 0 1 {name=l92 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 880 -1700 0 1 {name=l93 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 720 -1760 0 0 {name=l94 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 720 -1700 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1640 0 0 {name=l96 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1160 -1700 0 1 {name=l97 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1000 -1760 0 0 {name=l98 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1000 -1700 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1640 0 0 {name=l100 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 40 -1900 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -1960 0 1 {name=l102 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 200 -1900 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -1840 0 1 {name=l104 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1160 -1900 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1960 0 0 {name=l106 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1000 -1900 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1840 0 0 {name=l108 sig_type=std_logic lab=RBL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -1500 0 0 {name=IA3
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1500 0 0 {name=IA4
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1500 0 1 {name=IB3
W=1
L=0.35
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1500 0 1 {name=IB4
W=1
L=0.35
nf=1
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
C {devices/lab_pin.sym} 40 -1500 0 0 {name=l165 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 200 -1560 0 1 {name=l166 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 200 -1500 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -1440 0 1 {name=l168 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 320 -1500 0 0 {name=l169 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 -1560 0 1 {name=l170 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 -1500 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1440 0 1 {name=l172 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 880 -1500 0 1 {name=l173 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 720 -1560 0 0 {name=l174 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 720 -1500 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1440 0 0 {name=l176 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1160 -1500 0 1 {name=l177 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1000 -1560 0 0 {name=l178 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1000 -1500 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1440 0 0 {name=l180 sig_type=std_logic lab=FB}
