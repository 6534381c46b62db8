v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VDD dir=inout}
L 4 -90 -30 -70 -30 {}
T {VDD} -65 -35 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=GNDL dir=inout}
L 4 -90 -10 -70 -10 {}
T {GNDL} -65 -15 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=PROBE dir=in}
L 4 -90 10 -70 10 {}
T {PROBE} -65 5 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=VBP dir=in}
L 4 -90 30 -70 30 {}
T {VBP} -65 25 0 0 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=RFP dir=out}
L 4 70 -30 90 -30 {}
T {RFP} 65 -35 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=RFN dir=out}
L 4 70 -10 90 -10 {}
T {RFN} 65 -15 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
