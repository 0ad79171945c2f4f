v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc_tile4x4.sch - 4x4 array of gc3t1d, the tiler's sample} 40 -1200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 80 -1100 0 0 {name=p1 lab=WWL_0}
C {devices/ipin.sym} 80 -1070 0 0 {name=p2 lab=WWL_1}
C {devices/ipin.sym} 80 -1040 0 0 {name=p3 lab=WWL_2}
C {devices/ipin.sym} 80 -1010 0 0 {name=p4 lab=WWL_3}
C {devices/iopin.sym} 80 -980 0 1 {name=p5 lab=WBL_0}
C {devices/iopin.sym} 80 -950 0 1 {name=p6 lab=WBL_1}
C {devices/iopin.sym} 80 -920 0 1 {name=p7 lab=WBL_2}
C {devices/iopin.sym} 80 -890 0 1 {name=p8 lab=WBL_3}
C {devices/ipin.sym} 80 -860 0 0 {name=p9 lab=RWL_0}
C {devices/ipin.sym} 80 -830 0 0 {name=p10 lab=RWL_1}
C {devices/ipin.sym} 80 -800 0 0 {name=p11 lab=RWL_2}
C {devices/ipin.sym} 80 -770 0 0 {name=p12 lab=RWL_3}
C {devices/iopin.sym} 80 -740 0 1 {name=p13 lab=RBL_0}
C {devices/iopin.sym} 80 -710 0 1 {name=p14 lab=RBL_1}
C {devices/iopin.sym} 80 -680 0 1 {name=p15 lab=RBL_2}
C {devices/iopin.sym} 80 -650 0 1 {name=p16 lab=RBL_3}
C {devices/iopin.sym} 80 -620 0 1 {name=p17 lab=VDD}
C {devices/iopin.sym} 80 -590 0 1 {name=p18 lab=VSS}
C {gc3t1d.sym} 500 -900 0 0 {name=xr0c0}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l1 sig_type=std_logic lab=WWL_0}
C {devices/lab_pin.sym} 600 -930 0 1 {name=l2 sig_type=std_logic lab=WBL_0}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l3 sig_type=std_logic lab=RWL_0}
C {devices/lab_pin.sym} 600 -870 0 1 {name=l4 sig_type=std_logic lab=RBL_0}
C {devices/lab_pin.sym} 500 -980 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 900 -900 0 0 {name=xr0c1}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l7 sig_type=std_logic lab=WWL_0}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l8 sig_type=std_logic lab=WBL_1}
C {devices/lab_pin.sym} 800 -870 0 0 {name=l9 sig_type=std_logic lab=RWL_0}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l10 sig_type=std_logic lab=RBL_1}
C {devices/lab_pin.sym} 900 -980 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1300 -900 0 0 {name=xr0c2}
C {devices/lab_pin.sym} 1200 -930 0 0 {name=l13 sig_type=std_logic lab=WWL_0}
C {devices/lab_pin.sym} 1400 -930 0 1 {name=l14 sig_type=std_logic lab=WBL_2}
C {devices/lab_pin.sym} 1200 -870 0 0 {name=l15 sig_type=std_logic lab=RWL_0}
C {devices/lab_pin.sym} 1400 -870 0 1 {name=l16 sig_type=std_logic lab=RBL_2}
C {devices/lab_pin.sym} 1300 -980 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -820 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1700 -900 0 0 {name=xr0c3}
C {devices/lab_pin.sym} 1600 -930 0 0 {name=l19 sig_type=std_logic lab=WWL_0}
C {devices/lab_pin.sym} 1800 -930 0 1 {name=l20 sig_type=std_logic lab=WBL_3}
C {devices/lab_pin.sym} 1600 -870 0 0 {name=l21 sig_type=std_logic lab=RWL_0}
C {devices/lab_pin.sym} 1800 -870 0 1 {name=l22 sig_type=std_logic lab=RBL_3}
C {devices/lab_pin.sym} 1700 -980 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -820 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 500 -650 0 0 {name=xr1c0}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l25 sig_type=std_logic lab=WWL_1}
C {devices/lab_pin.sym} 600 -680 0 1 {name=l26 sig_type=std_logic lab=WBL_0}
C {devices/lab_pin.sym} 400 -620 0 0 {name=l27 sig_type=std_logic lab=RWL_1}
C {devices/lab_pin.sym} 600 -620 0 1 {name=l28 sig_type=std_logic lab=RBL_0}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 900 -650 0 0 {name=xr1c1}
C {devices/lab_pin.sym} 800 -680 0 0 {name=l31 sig_type=std_logic lab=WWL_1}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=l32 sig_type=std_logic lab=WBL_1}
C {devices/lab_pin.sym} 800 -620 0 0 {name=l33 sig_type=std_logic lab=RWL_1}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l34 sig_type=std_logic lab=RBL_1}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1300 -650 0 0 {name=xr1c2}
C {devices/lab_pin.sym} 1200 -680 0 0 {name=l37 sig_type=std_logic lab=WWL_1}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l38 sig_type=std_logic lab=WBL_2}
C {devices/lab_pin.sym} 1200 -620 0 0 {name=l39 sig_type=std_logic lab=RWL_1}
C {devices/lab_pin.sym} 1400 -620 0 1 {name=l40 sig_type=std_logic lab=RBL_2}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1700 -650 0 0 {name=xr1c3}
C {devices/lab_pin.sym} 1600 -680 0 0 {name=l43 sig_type=std_logic lab=WWL_1}
C {devices/lab_pin.sym} 1800 -680 0 1 {name=l44 sig_type=std_logic lab=WBL_3}
C {devices/lab_pin.sym} 1600 -620 0 0 {name=l45 sig_type=std_logic lab=RWL_1}
C {devices/lab_pin.sym} 1800 -620 0 1 {name=l46 sig_type=std_logic lab=RBL_3}
C {devices/lab_pin.sym} 1700 -730 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 500 -400 0 0 {name=xr2c0}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l49 sig_type=std_logic lab=WWL_2}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l50 sig_type=std_logic lab=WBL_0}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l51 sig_type=std_logic lab=RWL_2}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l52 sig_type=std_logic lab=RBL_0}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 900 -400 0 0 {name=xr2c1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l55 sig_type=std_logic lab=WWL_2}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l56 sig_type=std_logic lab=WBL_1}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l57 sig_type=std_logic lab=RWL_2}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l58 sig_type=std_logic lab=RBL_1}
C {devices/lab_pin.sym} 900 -480 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -320 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1300 -400 0 0 {name=xr2c2}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l61 sig_type=std_logic lab=WWL_2}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l62 sig_type=std_logic lab=WBL_2}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l63 sig_type=std_logic lab=RWL_2}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l64 sig_type=std_logic lab=RBL_2}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1700 -400 0 0 {name=xr2c3}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l67 sig_type=std_logic lab=WWL_2}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l68 sig_type=std_logic lab=WBL_3}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l69 sig_type=std_logic lab=RWL_2}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l70 sig_type=std_logic lab=RBL_3}
C {devices/lab_pin.sym} 1700 -480 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -320 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 500 -150 0 0 {name=xr3c0}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l73 sig_type=std_logic lab=WWL_3}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l74 sig_type=std_logic lab=WBL_0}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l75 sig_type=std_logic lab=RWL_3}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l76 sig_type=std_logic lab=RBL_0}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 900 -150 0 0 {name=xr3c1}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l79 sig_type=std_logic lab=WWL_3}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l80 sig_type=std_logic lab=WBL_1}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l81 sig_type=std_logic lab=RWL_3}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l82 sig_type=std_logic lab=RBL_1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1300 -150 0 0 {name=xr3c2}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l85 sig_type=std_logic lab=WWL_3}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l86 sig_type=std_logic lab=WBL_2}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l87 sig_type=std_logic lab=RWL_3}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l88 sig_type=std_logic lab=RBL_2}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1700 -150 0 0 {name=xr3c3}
C {devices/lab_pin.sym} 1600 -180 0 0 {name=l91 sig_type=std_logic lab=WWL_3}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=l92 sig_type=std_logic lab=WBL_3}
C {devices/lab_pin.sym} 1600 -120 0 0 {name=l93 sig_type=std_logic lab=RWL_3}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l94 sig_type=std_logic lab=RBL_3}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l96 sig_type=std_logic lab=VSS}
