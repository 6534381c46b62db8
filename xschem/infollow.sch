v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -100 320 -100 {}
N 320 -100 430 -100 {}
N 430 -100 920 -100 {}
N 920 -100 1030 -100 {}
N 320 -100 320 -30 {}
N 920 -100 920 -30 {}
N 320 0 430 0 {}
N 320 200 430 200 {}
N 430 -100 430 0 {}
N 430 0 430 200 {}
N 920 0 1030 0 {}
N 920 200 1030 200 {}
N 1030 -100 1030 0 {}
N 1030 0 1030 200 {}
N 100 300 320 300 {}
N 320 300 840 300 {}
N 840 300 920 300 {}
N 320 230 320 300 {}
N 920 230 920 300 {}
N 840 200 880 200 {}
N 840 200 840 300 {}
N 320 30 320 100 {}
N 320 100 320 170 {}
N 320 100 480 100 {}
N 920 30 920 100 {}
N 920 100 920 170 {}
N 920 100 1080 100 {}
N 100 0 240 0 {}
N 240 0 280 0 {}
N 240 0 240 -60 {}
N 240 -60 840 -60 {}
N 840 -60 840 0 {}
N 840 0 880 0 {}
N 100 200 280 200 {}
C {devices/iopin.sym} 100 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 300 0 1 {name=p2 lab=GNDL}
C {devices/ipin.sym} 100 200 0 0 {name=p3 lab=PROBE}
C {devices/ipin.sym} 100 0 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 480 100 0 0 {name=p5 lab=RFP}
C {devices/opin.sym} 1080 100 0 0 {name=p6 lab=RFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M1 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M2 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {12 units of the VBP mirror} 450 -40 0 0 0.2 0.2 {}
T {Vdsat 0.27 V at tt} 450 -15 0 0 0.2 0.2 {}
T {saturated hot at 1.62 V} 450 10 0 0 0.2 0.2 {}
T {lvt, body at VDD inside the DNW} 450 160 0 0 0.2 0.2 {}
T {W and L set the 1.05 V shift} 450 185 0 0 0.2 0.2 {}
T {copy of M3, in common centroid} 1050 -40 0 0 0.2 0.2 {}
T {with it in layout} 1050 -15 0 0 0.2 0.2 {}
T {exact copy of M1, gate on GNDL} 1050 160 0 0 0.2 0.2 {}
T {interdigitated with M1 in layout} 1050 185 0 0 0.2 0.2 {}
