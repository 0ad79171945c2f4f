v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@WWL @@WBL @@RWL @@RBL @@VDD @@VSS @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -30 100 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 30 100 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WWL dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=WBL dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=RWL dir=in}
B 5 97.5 27.5 102.5 32.5 {name=RBL dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {WWL} -75 -36 0 0 0.2 0.2 {}
T {WBL} 75 -36 0 1 0.2 0.2 {}
T {RWL} -75 24 0 0 0.2 0.2 {}
T {RBL} 75 24 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 8 0 0 0.2 0.2 {hcenter=true}
