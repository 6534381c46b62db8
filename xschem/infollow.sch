v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -100 320 -100 {}
N 320 -100 430 -100 {}
N 430 -100 1120 -100 {}
N 1120 -100 1230 -100 {}
N 320 -100 320 -30 {}
N 1120 -100 1120 -30 {}
N 320 0 430 0 {}
N 320 200 430 200 {}
N 430 -100 430 0 {}
N 430 0 430 200 {}
N 1120 0 1230 0 {}
N 1120 200 1230 200 {}
N 1230 -100 1230 0 {}
N 1230 0 1230 200 {}
N -60 300 180 300 {}
N 180 300 320 300 {}
N 320 300 980 300 {}
N 980 300 1120 300 {}
N 320 230 320 300 {}
N 1120 230 1120 300 {}
N 320 30 320 100 {}
N 320 100 320 170 {}
N 320 100 480 100 {}
N 1120 30 1120 100 {}
N 1120 100 1120 170 {}
N 1120 100 1280 100 {}
N -60 0 240 0 {}
N 240 0 280 0 {}
N 240 0 240 -60 {}
N 240 -60 1040 -60 {}
N 1040 -60 1040 0 {}
N 1040 0 1080 0 {}
N -60 200 20 200 {}
N 80 200 180 200 {}
N 180 200 280 200 {}
N 180 200 180 220 {}
N 180 280 180 300 {}
N 740 200 820 200 {}
N 880 200 980 200 {}
N 980 200 1080 200 {}
N 980 200 980 220 {}
N 980 280 980 300 {}
C {devices/iopin.sym} -60 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 300 0 1 {name=p2 lab=GNDL}
C {devices/ipin.sym} -60 200 0 0 {name=p3 lab=PSEL}
C {devices/ipin.sym} 740 200 0 0 {name=p4 lab=PREF}
C {devices/ipin.sym} -60 0 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 480 100 0 0 {name=p6 lab=RFP}
C {devices/opin.sym} 1280 100 0 0 {name=p7 lab=RFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M1 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M4 L=1 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=M2 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 200 1 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 200 1 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 180 250 0 0 {name=R1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 980 250 0 0 {name=R2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 250 0 0 {name=l1 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 960 250 0 0 {name=l2 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 250 200 0 0 {name=w1 sig_type=std_logic lab=GATEP}
C {devices/lab_wire.sym} 1050 200 0 0 {name=w2 sig_type=std_logic lab=GATEN}
T {12 units of the VBP mirror} 450 -40 0 0 0.2 0.2 {}
T {Vdsat 0.27 V at tt} 450 -15 0 0 0.2 0.2 {}
T {saturated hot at 1.62 V} 450 10 0 0 0.2 0.2 {}
T {lvt, body at VDD inside the DNW} 450 160 0 0 0.2 0.2 {}
T {W and L set the 1.05 V shift} 450 185 0 0 0.2 0.2 {}
T {2 pF MIM, bottom plate on PSEL} -40 110 0 0 0.2 0.2 {}
T {0.05 dB divider with the gate} -40 135 0 0 0.2 0.2 {}
T {120k holds the gate at GNDL} -40 330 0 0 0.2 0.2 {}
T {0.25 us with C1, corner 0.64 MHz} -40 355 0 0 0.2 0.2 {}
T {adds 0.21 nV/rtHz at 135 MHz} -40 380 0 0 0.2 0.2 {}
T {copy of M3, in common centroid} 1250 -40 0 0 0.2 0.2 {}
T {with it in layout} 1250 -15 0 0 0.2 0.2 {}
T {exact copy of M1} 1250 160 0 0 0.2 0.2 {}
T {interdigitated with M1 in layout} 1250 185 0 0 0.2 0.2 {}
T {copies of C1 and R1, mirrored} 760 110 0 0 0.2 0.2 {}
T {about the cell's axis in layout} 760 135 0 0 0.2 0.2 {}
