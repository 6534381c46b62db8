v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
N -200 -140 520 -140 {}
N 520 -140 1620 -140 {}
N -200 -80 1460 -80 {}
N 1460 -80 1460 0 {}
N 1460 0 1580 0 {}
N 1620 -30 1620 -140 {}
N 1620 0 1710 0 {}
N 1620 30 1620 125 {}
N 1620 125 1620 220 {}
N 1480 250 1580 250 {}
N 1620 280 1620 340 {}
N 1620 250 1720 250 {}
N 1720 250 1720 340 {}
N 1620 125 1800 125 {}
N 1800 125 2000 125 {}
N 2000 125 2160 125 {}
N 2000 185 2000 340 {}
N 2140 155 2120 155 {}
N 2120 155 2120 340 {}
N 2160 185 2160 220 {}
N 2160 220 2500 220 {}
N 1020 340 1620 340 {}
N 1620 340 1720 340 {}
N 1720 340 2000 340 {}
N 2000 340 2120 340 {}
N -200 340 520 340 {}
N 520 340 620 340 {}
N 620 340 900 340 {}
N 900 340 1020 340 {}
C {devices/iopin.sym} -200 -140 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 340 0 1 {name=p2 lab=GNDL}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 250 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 1400 220 0 0 {name=p6 lab=IFOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M1 L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M2 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1060 155 0 0 {name=R1 W=5.73 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 900 155 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 610 0 0 1 {name=l2 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 700 125 0 0 {name=l3 sig_type=std_logic lab=SOURCE}
T {lvt, short and wide for a low Vgs:} 690 -32 0 0 0.2 0.2 {}
T {IFOUT keeps the sink and IF swing} 690 -10 0 0 0.2 0.2 {}
T {above GNDL hot at 1.62 V} 690 12 0 0 0.2 0.2 {}
T {10 units of the VBN mirror, 0.2 mA at tt} 640 235 0 0 0.2 0.2 {}
T {IFOUT keeps room hot at 1.62 V} 640 257 0 0 0.2 0.2 {}
T {wire estimate} 915 178 0 0 0.2 0.2 {}
T {about 300 ohm, pole 24 to 35} 1160 140 0 0 0.2 0.2 {}
T {MHz with 10 pF} 1160 162 0 0 0.2 0.2 {}
C {devices/opin.sym} 2500 220 0 0 {name=p7 lab=IFOUTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M3 L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M4 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2160 155 0 0 {name=R2 W=5.73 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 2000 155 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 1710 0 0 1 {name=l4 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1800 125 0 0 {name=l6 sig_type=std_logic lab=SOURCEN}
T {IFOUTN driver, a copy of the IFOUT one,} 1750 -40 0 0 0.2 0.2 {}
T {so OUTN carries OUTP's load} 1750 -18 0 0 0.2 0.2 {}
T {matched to M2 for the differential reading} 1740 235 0 0 0.2 0.2 {}
T {matched to R1} 2260 140 0 0 0.2 0.2 {}
