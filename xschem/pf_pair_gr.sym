v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@GA @@GB @@DA @@DB @@S @@B @symname"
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
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GA dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=GB dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=DA dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=DB dir=inout}
B 5 -32.5 -82.5 -27.5 -77.5 {name=S dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=B dir=inout}
T {GA} -75 -36 0 0 0.2 0.2 {}
T {GB} -75 24 0 0 0.2 0.2 {}
T {DA} 75 -36 0 1 0.2 0.2 {}
T {DB} 75 24 0 1 0.2 0.2 {}
T {S} -30 -56 0 0 0.2 0.2 {hcenter=true}
T {B} 30 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 8 0 0 0.2 0.2 {hcenter=true}
