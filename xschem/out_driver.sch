v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=GNDL}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=IFOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1 L=0.25 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=SOURCE}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M2 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l5 lab=SOURCE}
C {devices/lab_pin.sym} 80 300 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 120 330 0 1 {name=l7 lab=GNDL}
C {devices/lab_pin.sym} 120 300 0 1 {name=l8 lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M3 L=0.25 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=GNDL}
C {sky130_fd_pr/res_high_po.sym} 350 200 0 0 {name=R1 W=5.73 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 170 0 1 {name=l13 lab=SOURCE}
C {devices/lab_pin.sym} 350 230 0 1 {name=l14 lab=IFOUT}
C {devices/lab_pin.sym} 330 200 0 0 {name=l15 lab=GNDL}
C {devices/capa.sym} 450 200 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 450 170 0 1 {name=l16 lab=SOURCE}
C {devices/lab_pin.sym} 450 230 0 1 {name=l17 lab=GNDL}
T {lvt for IFOUT headroom at ss_cold} 150 90 0 0 0.2 0.2 {}
T {10 units of the VBN mirror, 0.2 mA at tt; IFOUT keeps room hot at 1.62 V} 150 290 0 0 0.2 0.2 {}
T {about 300 ohm, pole 24 to 35 MHz with 10 pF} 380 150 0 0 0.2 0.2 {}
T {wire estimate} 480 220 0 0 0.2 0.2 {}
T {OUTN dummy matching the M1 input} 650 70 0 0 0.2 0.2 {}
T {drain and source at VDD, so no current} 650 110 0 0 0.2 0.2 {}
