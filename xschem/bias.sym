v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
L 4 -80 -20 -60 -20 {}
T {VDD} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GNDL dir=inout}
L 4 -80 20 -60 20 {}
T {GNDL} -55 15 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN dir=out}
L 4 60 -40 80 -40 {}
T {VBN} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=out}
L 4 60 0 80 0 {}
T {VBP} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VBR dir=out}
L 4 60 40 80 40 {}
T {VBR} 55 35 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
