v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -200 70 -200 {}
L 4 70 -200 70 200 {}
L 4 70 200 -70 200 {}
L 4 -70 200 -70 -200 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=PROBE0 dir=inout}
L 4 -90 -180 -70 -180 {}
T {PROBE0} -65 -185 0 0 0.15 0.15 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=PROBE1 dir=inout}
L 4 -90 -160 -70 -160 {}
T {PROBE1} -65 -165 0 0 0.15 0.15 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=PROBE2 dir=inout}
L 4 -90 -140 -70 -140 {}
T {PROBE2} -65 -145 0 0 0.15 0.15 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=PROBE3 dir=inout}
L 4 -90 -120 -70 -120 {}
T {PROBE3} -65 -125 0 0 0.15 0.15 {}
B 5 87.5 -182.5 92.5 -177.5 {name=PSEL dir=inout}
L 4 70 -180 90 -180 {}
T {PSEL} 65 -185 0 1 0.15 0.15 {}
B 5 87.5 -162.5 92.5 -157.5 {name=PREF dir=inout}
L 4 70 -160 90 -160 {}
T {PREF} 65 -165 0 1 0.15 0.15 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=GNDL dir=inout}
L 4 -90 -80 -70 -80 {}
T {GNDL} -65 -85 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SER0 dir=in}
L 4 -90 -20 -70 -20 {}
T {SER0} -65 -25 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=SER1 dir=in}
L 4 -90 0 -70 0 {}
T {SER1} -65 -5 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=SER2 dir=in}
L 4 -90 20 -70 20 {}
T {SER2} -65 15 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=SER3 dir=in}
L 4 -90 40 -70 40 {}
T {SER3} -65 35 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=SH0 dir=in}
L 4 -90 80 -70 80 {}
T {SH0} -65 75 0 0 0.15 0.15 {}
B 5 -92.5 97.5 -87.5 102.5 {name=SH1 dir=in}
L 4 -90 100 -70 100 {}
T {SH1} -65 95 0 0 0.15 0.15 {}
B 5 -92.5 117.5 -87.5 122.5 {name=SH2 dir=in}
L 4 -90 120 -70 120 {}
T {SH2} -65 115 0 0 0.15 0.15 {}
B 5 -92.5 137.5 -87.5 142.5 {name=SH3 dir=in}
L 4 -90 140 -70 140 {}
T {SH3} -65 135 0 0 0.15 0.15 {}
B 5 -92.5 157.5 -87.5 162.5 {name=SERREF dir=in}
L 4 -90 160 -70 160 {}
T {SERREF} -65 155 0 0 0.15 0.15 {}
B 5 -92.5 177.5 -87.5 182.5 {name=SHREF dir=in}
L 4 -90 180 -70 180 {}
T {SHREF} -65 175 0 0 0.15 0.15 {}
T {@symname} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -215 0 0 0.2 0.2 {hcenter=true}
