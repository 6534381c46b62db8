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
B 5 -92.5 -2.5 -87.5 2.5 {name=PSEL dir=in}
L 4 -90 0 -70 0 {}
T {PSEL} -65 -5 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=PREF dir=in}
L 4 -90 20 -70 20 {}
T {PREF} -65 15 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VBP dir=in}
L 4 -90 40 -70 40 {}
T {VBP} -65 35 0 0 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=RFP dir=out}
L 4 70 -20 90 -20 {}
T {RFP} 65 -25 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=RFN dir=out}
L 4 70 0 90 0 {}
T {RFN} 65 -5 0 1 0.15 0.15 {}
T {@symname} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
