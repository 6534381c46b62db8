v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=GNDL dir=inout}
L 4 -100 -50 -80 -50 {}
T {GNDL} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RFP dir=in}
L 4 -100 -30 -80 -30 {}
T {RFP} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RFN dir=in}
L 4 -100 -10 -80 -10 {}
T {RFN} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=LOP dir=in}
L 4 -100 10 -80 10 {}
T {LOP} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=LON dir=in}
L 4 -100 30 -80 30 {}
T {LON} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBN dir=in}
L 4 -100 50 -80 50 {}
T {VBN} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VBP dir=in}
L 4 -100 70 -80 70 {}
T {VBP} -75 65 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTP dir=out}
L 4 100 -70 80 -70 {}
T {OUTP} 75 -75 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTN dir=out}
L 4 100 -50 80 -50 {}
T {OUTN} 75 -55 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
