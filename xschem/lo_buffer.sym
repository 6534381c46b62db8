v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VDD dir=inout}
L 4 -90 -40 -70 -40 {}
T {VDD} -65 -45 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=GNDL dir=inout}
L 4 -90 -20 -70 -20 {}
T {GNDL} -65 -25 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=LOGND dir=inout}
L 4 -90 0 -70 0 {}
T {LOGND} -65 -5 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=LO dir=in}
L 4 -90 20 -70 20 {}
T {LO} -65 15 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VBR dir=in}
L 4 -90 40 -70 40 {}
T {VBR} -65 35 0 0 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=LOP dir=out}
L 4 70 -20 90 -20 {}
T {LOP} 65 -25 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=LON dir=out}
L 4 70 20 90 20 {}
T {LON} 65 15 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
