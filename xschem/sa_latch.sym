v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@RBL @@VREF @@SAE @@Q @@QB @@VDD @@VSS @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RBL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=Q dir=out}
B 5 97.5 27.5 102.5 32.5 {name=QB dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {RBL} -75 -46 0 0 0.2 0.2 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
T {SAE} -75 34 0 0 0.2 0.2 {}
T {Q} 75 -36 0 1 0.2 0.2 {}
T {QB} 75 24 0 1 0.2 0.2 {}
T {VDD} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -32 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
