v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@RBL @@PRE_B @@VDD @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 0 -60 0 -40 {}
B 5 97.5 -2.5 102.5 2.5 {name=RBL dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_B dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {RBL} 75 -6 0 1 0.2 0.2 {}
T {PRE_B} -75 -6 0 0 0.2 0.2 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 8 0 0 0.2 0.2 {hcenter=true}
