v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=GNDL}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=PROBE}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=RFP}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=RFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=M3 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=RFP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M1 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l5 lab=RFP}
C {devices/lab_pin.sym} 80 300 0 0 {name=l6 lab=PROBE}
C {devices/lab_pin.sym} 120 330 0 1 {name=l7 lab=GNDL}
C {devices/lab_pin.sym} 120 300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M4 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 520 130 0 1 {name=l11 lab=RFN}
C {devices/lab_pin.sym} 520 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M2 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l13 lab=RFN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l14 lab=GNDL}
C {devices/lab_pin.sym} 520 330 0 1 {name=l15 lab=GNDL}
C {devices/lab_pin.sym} 520 300 0 1 {name=l16 lab=VDD}
T {12 units of the VBP mirror} 150 70 0 0 0.2 0.2 {}
T {Vdsat 0.26 V at tt, saturated hot at 1.62 V} 150 110 0 0 0.2 0.2 {}
T {lvt, body at VDD inside the DNW} 150 270 0 0 0.2 0.2 {}
T {W and L set the 1.05 V shift} 150 310 0 0 0.2 0.2 {}
T {copy of M3} 550 90 0 0 0.2 0.2 {}
T {exact copy of M1, gate on GNDL} 550 270 0 0 0.2 0.2 {}
T {interdigitated with M1 in layout} 550 310 0 0 0.2 0.2 {}
