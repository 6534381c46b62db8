v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 0 -20 0 {}
N 20 -30 20 -140 {}
N 20 30 20 60 {}
N 20 60 200 60 {}
N 200 60 200 -140 {}
N 20 0 110 0 {}
N -200 120 460 120 {}
N 460 120 460 0 {}
N 460 0 480 0 {}
N 520 -30 520 -140 {}
N 520 0 610 0 {}
N -200 250 480 250 {}
N 520 30 520 125 {}
N 520 125 520 220 {}
N 520 280 520 340 {}
N 520 250 620 250 {}
N 620 250 620 340 {}
N 520 125 700 125 {}
N 700 125 900 125 {}
N 900 125 1060 125 {}
N 900 185 900 340 {}
N 1040 155 1020 155 {}
N 1020 155 1020 340 {}
N 1060 185 1060 220 {}
N 1060 220 1400 220 {}
N -200 -140 20 -140 {}
N 20 -140 200 -140 {}
N 200 -140 520 -140 {}
N -200 340 520 340 {}
N 520 340 620 340 {}
N 620 340 900 340 {}
N 900 340 1020 340 {}
C {devices/iopin.sym} -200 -140 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 340 0 1 {name=p2 lab=GNDL}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 250 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 1400 220 0 0 {name=p6 lab=IFOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M1 L=0.25 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M2 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.25 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1060 155 0 0 {name=R1 W=5.73 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 900 155 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 110 0 0 1 {name=l1 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 610 0 0 1 {name=l2 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 700 125 0 0 {name=l3 sig_type=std_logic lab=SOURCE}
T {OUTN dummy matching the M1 input} 230 -20 0 0 0.2 0.2 {}
T {drain and source at VDD, so no current} 230 2 0 0 0.2 0.2 {}
T {lvt for IFOUT headroom at ss_cold} 690 -10 0 0 0.2 0.2 {}
T {10 units of the VBN mirror, 0.2 mA at tt} 640 235 0 0 0.2 0.2 {}
T {IFOUT keeps room hot at 1.62 V} 640 257 0 0 0.2 0.2 {}
T {wire estimate} 915 178 0 0 0.2 0.2 {}
T {about 300 ohm, pole 24 to 35} 1160 140 0 0 0.2 0.2 {}
T {MHz with 10 pF} 1160 162 0 0 0.2 0.2 {}
