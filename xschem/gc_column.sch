v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc_column.sch - sixteen bitcells, precharge and sense amplifier of one column} 40 -1500 0 0 0.5 0.5 {}
C {devices/ipin.sym} 80 -1400 0 0 {name=p1 lab=WWL_0}
C {devices/ipin.sym} 80 -1370 0 0 {name=p2 lab=WWL_1}
C {devices/ipin.sym} 80 -1340 0 0 {name=p3 lab=WWL_2}
C {devices/ipin.sym} 80 -1310 0 0 {name=p4 lab=WWL_3}
C {devices/ipin.sym} 80 -1280 0 0 {name=p5 lab=WWL_4}
C {devices/ipin.sym} 80 -1250 0 0 {name=p6 lab=WWL_5}
C {devices/ipin.sym} 80 -1220 0 0 {name=p7 lab=WWL_6}
C {devices/ipin.sym} 80 -1190 0 0 {name=p8 lab=WWL_7}
C {devices/ipin.sym} 80 -1160 0 0 {name=p9 lab=WWL_8}
C {devices/ipin.sym} 80 -1130 0 0 {name=p10 lab=WWL_9}
C {devices/ipin.sym} 80 -1100 0 0 {name=p11 lab=WWL_10}
C {devices/ipin.sym} 80 -1070 0 0 {name=p12 lab=WWL_11}
C {devices/ipin.sym} 80 -1040 0 0 {name=p13 lab=WWL_12}
C {devices/ipin.sym} 80 -1010 0 0 {name=p14 lab=WWL_13}
C {devices/ipin.sym} 80 -980 0 0 {name=p15 lab=WWL_14}
C {devices/ipin.sym} 80 -950 0 0 {name=p16 lab=WWL_15}
C {devices/ipin.sym} 80 -920 0 0 {name=p17 lab=RWL_0}
C {devices/ipin.sym} 80 -890 0 0 {name=p18 lab=RWL_1}
C {devices/ipin.sym} 80 -860 0 0 {name=p19 lab=RWL_2}
C {devices/ipin.sym} 80 -830 0 0 {name=p20 lab=RWL_3}
C {devices/ipin.sym} 80 -800 0 0 {name=p21 lab=RWL_4}
C {devices/ipin.sym} 80 -770 0 0 {name=p22 lab=RWL_5}
C {devices/ipin.sym} 80 -740 0 0 {name=p23 lab=RWL_6}
C {devices/ipin.sym} 80 -710 0 0 {name=p24 lab=RWL_7}
C {devices/ipin.sym} 80 -680 0 0 {name=p25 lab=RWL_8}
C {devices/ipin.sym} 80 -650 0 0 {name=p26 lab=RWL_9}
C {devices/ipin.sym} 80 -620 0 0 {name=p27 lab=RWL_10}
C {devices/ipin.sym} 80 -590 0 0 {name=p28 lab=RWL_11}
C {devices/ipin.sym} 80 -560 0 0 {name=p29 lab=RWL_12}
C {devices/ipin.sym} 80 -530 0 0 {name=p30 lab=RWL_13}
C {devices/ipin.sym} 80 -500 0 0 {name=p31 lab=RWL_14}
C {devices/ipin.sym} 80 -470 0 0 {name=p32 lab=RWL_15}
C {devices/iopin.sym} 80 -440 0 1 {name=p33 lab=WBL}
C {devices/iopin.sym} 80 -410 0 1 {name=p34 lab=RBL}
C {devices/ipin.sym} 80 -380 0 0 {name=p35 lab=PRE_B}
C {devices/ipin.sym} 80 -350 0 0 {name=p36 lab=SAE}
C {devices/ipin.sym} 80 -320 0 0 {name=p37 lab=VREF}
C {devices/opin.sym} 80 -290 0 1 {name=p38 lab=Q}
C {devices/opin.sym} 80 -260 0 1 {name=p39 lab=QB}
C {devices/iopin.sym} 80 -230 0 1 {name=p40 lab=VDD}
C {devices/iopin.sym} 80 -200 0 1 {name=p41 lab=VSS}
C {gc3t1d.sym} 600 -550 0 0 {name=xrow0}
C {devices/lab_pin.sym} 500 -580 0 0 {name=l1 sig_type=std_logic lab=WWL_0}
C {devices/lab_pin.sym} 700 -580 0 1 {name=l2 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l3 sig_type=std_logic lab=RWL_0}
C {devices/lab_pin.sym} 700 -520 0 1 {name=l4 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1000 -550 0 0 {name=xrow1}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l7 sig_type=std_logic lab=WWL_1}
C {devices/lab_pin.sym} 1100 -580 0 1 {name=l8 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l9 sig_type=std_logic lab=RWL_1}
C {devices/lab_pin.sym} 1100 -520 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1400 -550 0 0 {name=xrow2}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l13 sig_type=std_logic lab=WWL_2}
C {devices/lab_pin.sym} 1500 -580 0 1 {name=l14 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1300 -520 0 0 {name=l15 sig_type=std_logic lab=RWL_2}
C {devices/lab_pin.sym} 1500 -520 0 1 {name=l16 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1800 -550 0 0 {name=xrow3}
C {devices/lab_pin.sym} 1700 -580 0 0 {name=l19 sig_type=std_logic lab=WWL_3}
C {devices/lab_pin.sym} 1900 -580 0 1 {name=l20 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1700 -520 0 0 {name=l21 sig_type=std_logic lab=RWL_3}
C {devices/lab_pin.sym} 1900 -520 0 1 {name=l22 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 600 -800 0 0 {name=xrow4}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l25 sig_type=std_logic lab=WWL_4}
C {devices/lab_pin.sym} 700 -830 0 1 {name=l26 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l27 sig_type=std_logic lab=RWL_4}
C {devices/lab_pin.sym} 700 -770 0 1 {name=l28 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -720 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1000 -800 0 0 {name=xrow5}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l31 sig_type=std_logic lab=WWL_5}
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l32 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l33 sig_type=std_logic lab=RWL_5}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l34 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1000 -880 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -720 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1400 -800 0 0 {name=xrow6}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l37 sig_type=std_logic lab=WWL_6}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l38 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l39 sig_type=std_logic lab=RWL_6}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l40 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1400 -880 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -720 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1800 -800 0 0 {name=xrow7}
C {devices/lab_pin.sym} 1700 -830 0 0 {name=l43 sig_type=std_logic lab=WWL_7}
C {devices/lab_pin.sym} 1900 -830 0 1 {name=l44 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1700 -770 0 0 {name=l45 sig_type=std_logic lab=RWL_7}
C {devices/lab_pin.sym} 1900 -770 0 1 {name=l46 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1800 -880 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -720 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 600 -1050 0 0 {name=xrow8}
C {devices/lab_pin.sym} 500 -1080 0 0 {name=l49 sig_type=std_logic lab=WWL_8}
C {devices/lab_pin.sym} 700 -1080 0 1 {name=l50 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 -1020 0 0 {name=l51 sig_type=std_logic lab=RWL_8}
C {devices/lab_pin.sym} 700 -1020 0 1 {name=l52 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 600 -1130 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1000 -1050 0 0 {name=xrow9}
C {devices/lab_pin.sym} 900 -1080 0 0 {name=l55 sig_type=std_logic lab=WWL_9}
C {devices/lab_pin.sym} 1100 -1080 0 1 {name=l56 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 900 -1020 0 0 {name=l57 sig_type=std_logic lab=RWL_9}
C {devices/lab_pin.sym} 1100 -1020 0 1 {name=l58 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1400 -1050 0 0 {name=xrow10}
C {devices/lab_pin.sym} 1300 -1080 0 0 {name=l61 sig_type=std_logic lab=WWL_10}
C {devices/lab_pin.sym} 1500 -1080 0 1 {name=l62 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1300 -1020 0 0 {name=l63 sig_type=std_logic lab=RWL_10}
C {devices/lab_pin.sym} 1500 -1020 0 1 {name=l64 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1400 -1130 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1800 -1050 0 0 {name=xrow11}
C {devices/lab_pin.sym} 1700 -1080 0 0 {name=l67 sig_type=std_logic lab=WWL_11}
C {devices/lab_pin.sym} 1900 -1080 0 1 {name=l68 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1700 -1020 0 0 {name=l69 sig_type=std_logic lab=RWL_11}
C {devices/lab_pin.sym} 1900 -1020 0 1 {name=l70 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1800 -1130 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -970 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 600 -1300 0 0 {name=xrow12}
C {devices/lab_pin.sym} 500 -1330 0 0 {name=l73 sig_type=std_logic lab=WWL_12}
C {devices/lab_pin.sym} 700 -1330 0 1 {name=l74 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 -1270 0 0 {name=l75 sig_type=std_logic lab=RWL_12}
C {devices/lab_pin.sym} 700 -1270 0 1 {name=l76 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 600 -1380 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -1220 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1000 -1300 0 0 {name=xrow13}
C {devices/lab_pin.sym} 900 -1330 0 0 {name=l79 sig_type=std_logic lab=WWL_13}
C {devices/lab_pin.sym} 1100 -1330 0 1 {name=l80 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 900 -1270 0 0 {name=l81 sig_type=std_logic lab=RWL_13}
C {devices/lab_pin.sym} 1100 -1270 0 1 {name=l82 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1000 -1380 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -1220 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1400 -1300 0 0 {name=xrow14}
C {devices/lab_pin.sym} 1300 -1330 0 0 {name=l85 sig_type=std_logic lab=WWL_14}
C {devices/lab_pin.sym} 1500 -1330 0 1 {name=l86 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1300 -1270 0 0 {name=l87 sig_type=std_logic lab=RWL_14}
C {devices/lab_pin.sym} 1500 -1270 0 1 {name=l88 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1400 -1380 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -1220 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {gc3t1d.sym} 1800 -1300 0 0 {name=xrow15}
C {devices/lab_pin.sym} 1700 -1330 0 0 {name=l91 sig_type=std_logic lab=WWL_15}
C {devices/lab_pin.sym} 1900 -1330 0 1 {name=l92 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1700 -1270 0 0 {name=l93 sig_type=std_logic lab=RWL_15}
C {devices/lab_pin.sym} 1900 -1270 0 1 {name=l94 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1800 -1380 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -1220 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {precharge.sym} 800 -200 0 0 {name=xprecharge}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l97 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l98 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {sa_latch.sym} 1300 -200 0 0 {name=xsense}
C {devices/lab_pin.sym} 1200 -240 0 0 {name=l100 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l101 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l102 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l103 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l104 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l106 sig_type=std_logic lab=VSS}
