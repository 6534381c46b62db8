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
B 5 -92.5 -2.5 -87.5 2.5 {name=OUTP dir=in}
L 4 -90 0 -70 0 {}
T {OUTP} -65 -5 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=OUTN dir=in}
L 4 -90 20 -70 20 {}
T {OUTN} -65 15 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VBN dir=in}
L 4 -90 40 -70 40 {}
T {VBN} -65 35 0 0 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=IFOUT dir=out}
L 4 70 -40 90 -40 {}
T {IFOUT} 65 -45 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=IFOUTN dir=out}
L 4 70 -20 90 -20 {}
T {IFOUTN} 65 -25 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
