v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@WWL_0 @@WWL_1 @@WWL_2 @@WWL_3 @@WWL_4 @@WWL_5 @@WWL_6 @@WWL_7 @@WWL_8 @@WWL_9 @@WWL_10 @@WWL_11 @@WWL_12 @@WWL_13 @@WWL_14 @@WWL_15 @@RWL_0 @@RWL_1 @@RWL_2 @@RWL_3 @@RWL_4 @@RWL_5 @@RWL_6 @@RWL_7 @@RWL_8 @@RWL_9 @@RWL_10 @@RWL_11 @@RWL_12 @@RWL_13 @@RWL_14 @@RWL_15 @@WBL @@RBL @@PRE_B @@SAE @@VREF @@Q @@QB @@VDD @@VSS @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 720 {}
L 4 -80 720 80 720 {}
L 4 -80 0 -80 720 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WWL_0 dir=in}
T {WWL_0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WWL_1 dir=in}
T {WWL_1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=WWL_2 dir=in}
T {WWL_2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=WWL_3 dir=in}
T {WWL_3} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=WWL_4 dir=in}
T {WWL_4} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=WWL_5 dir=in}
T {WWL_5} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=WWL_6 dir=in}
T {WWL_6} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=WWL_7 dir=in}
T {WWL_7} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=WWL_8 dir=in}
T {WWL_8} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=WWL_9 dir=in}
T {WWL_9} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=WWL_10 dir=in}
T {WWL_10} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=WWL_11 dir=in}
T {WWL_11} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=WWL_12 dir=in}
T {WWL_12} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=WWL_13 dir=in}
T {WWL_13} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=WWL_14 dir=in}
T {WWL_14} -75 294 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=WWL_15 dir=in}
T {WWL_15} -75 314 0 0 0.2 0.2 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=RWL_0 dir=in}
T {RWL_0} -75 334 0 0 0.2 0.2 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=RWL_1 dir=in}
T {RWL_1} -75 354 0 0 0.2 0.2 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=RWL_2 dir=in}
T {RWL_2} -75 374 0 0 0.2 0.2 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=RWL_3 dir=in}
T {RWL_3} -75 394 0 0 0.2 0.2 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=RWL_4 dir=in}
T {RWL_4} -75 414 0 0 0.2 0.2 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=RWL_5 dir=in}
T {RWL_5} -75 434 0 0 0.2 0.2 {}
L 4 -100 460 -80 460 {}
B 5 -102.5 457.5 -97.5 462.5 {name=RWL_6 dir=in}
T {RWL_6} -75 454 0 0 0.2 0.2 {}
L 4 -100 480 -80 480 {}
B 5 -102.5 477.5 -97.5 482.5 {name=RWL_7 dir=in}
T {RWL_7} -75 474 0 0 0.2 0.2 {}
L 4 -100 500 -80 500 {}
B 5 -102.5 497.5 -97.5 502.5 {name=RWL_8 dir=in}
T {RWL_8} -75 494 0 0 0.2 0.2 {}
L 4 -100 520 -80 520 {}
B 5 -102.5 517.5 -97.5 522.5 {name=RWL_9 dir=in}
T {RWL_9} -75 514 0 0 0.2 0.2 {}
L 4 -100 540 -80 540 {}
B 5 -102.5 537.5 -97.5 542.5 {name=RWL_10 dir=in}
T {RWL_10} -75 534 0 0 0.2 0.2 {}
L 4 -100 560 -80 560 {}
B 5 -102.5 557.5 -97.5 562.5 {name=RWL_11 dir=in}
T {RWL_11} -75 554 0 0 0.2 0.2 {}
L 4 -100 580 -80 580 {}
B 5 -102.5 577.5 -97.5 582.5 {name=RWL_12 dir=in}
T {RWL_12} -75 574 0 0 0.2 0.2 {}
L 4 -100 600 -80 600 {}
B 5 -102.5 597.5 -97.5 602.5 {name=RWL_13 dir=in}
T {RWL_13} -75 594 0 0 0.2 0.2 {}
L 4 -100 620 -80 620 {}
B 5 -102.5 617.5 -97.5 622.5 {name=RWL_14 dir=in}
T {RWL_14} -75 614 0 0 0.2 0.2 {}
L 4 -100 640 -80 640 {}
B 5 -102.5 637.5 -97.5 642.5 {name=RWL_15 dir=in}
T {RWL_15} -75 634 0 0 0.2 0.2 {}
L 4 -100 660 -80 660 {}
B 5 -102.5 657.5 -97.5 662.5 {name=PRE_B dir=in}
T {PRE_B} -75 654 0 0 0.2 0.2 {}
L 4 -100 680 -80 680 {}
B 5 -102.5 677.5 -97.5 682.5 {name=SAE dir=in}
T {SAE} -75 674 0 0 0.2 0.2 {}
L 4 -100 700 -80 700 {}
B 5 -102.5 697.5 -97.5 702.5 {name=VREF dir=in}
T {VREF} -75 694 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=WBL dir=inout}
T {WBL} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=RBL dir=inout}
T {RBL} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=Q dir=out}
T {Q} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=QB dir=out}
T {QB} 75 74 0 1 0.2 0.2 {}
L 4 0 -20 0 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDD dir=inout}
T {VDD} 0 4 0 0 0.2 0.2 {hcenter=true}
L 4 0 720 0 740 {}
B 5 -2.5 737.5 2.5 742.5 {name=VSS dir=inout}
T {VSS} 0 704 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 348 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 368 0 0 0.2 0.2 {hcenter=true}
