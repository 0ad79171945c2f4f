v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@WWL_0 @@WWL_1 @@WWL_2 @@WWL_3 @@WBL_0 @@WBL_1 @@WBL_2 @@WBL_3 @@RWL_0 @@RWL_1 @@RWL_2 @@RWL_3 @@RBL_0 @@RBL_1 @@RBL_2 @@RBL_3 @@VDD @@VSS @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 220 {}
L 4 -80 220 80 220 {}
L 4 -80 0 -80 220 {}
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
B 5 -102.5 97.5 -97.5 102.5 {name=RWL_0 dir=in}
T {RWL_0} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=RWL_1 dir=in}
T {RWL_1} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=RWL_2 dir=in}
T {RWL_2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=RWL_3 dir=in}
T {RWL_3} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VDD dir=inout}
T {VDD} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VSS dir=inout}
T {VSS} -75 194 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=WBL_0 dir=inout}
T {WBL_0} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=WBL_1 dir=inout}
T {WBL_1} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=WBL_2 dir=inout}
T {WBL_2} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=WBL_3 dir=inout}
T {WBL_3} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=RBL_0 dir=inout}
T {RBL_0} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=RBL_1 dir=inout}
T {RBL_1} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=RBL_2 dir=inout}
T {RBL_2} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=RBL_3 dir=inout}
T {RBL_3} 75 154 0 1 0.2 0.2 {}
T {@symname} 0 98 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 118 0 0 0.2 0.2 {hcenter=true}
