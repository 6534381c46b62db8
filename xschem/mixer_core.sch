v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -500 300 -500 {lab=VDD}
N 300 -500 900 -500 {lab=VDD}
N 900 -500 1000 -500 {lab=VDD}
N 1000 -500 1300 -500 {lab=VDD}
N 180 500 200 500 {lab=GNDL}
N 200 500 350 500 {lab=GNDL}
N 350 500 540 500 {lab=GNDL}
N 540 500 1100 500 {lab=GNDL}
N 300 -430 300 -500 {lab=VDD}
N 900 -430 900 -500 {lab=VDD}
N 300 -370 300 -250 {lab=OUTP}
N 200 -250 300 -250 {lab=OUTP}
N 300 -250 420 -250 {lab=OUTP}
N 420 -250 780 -250 {lab=OUTP}
N 900 -370 900 -220 {lab=OUTN}
N 540 -220 660 -220 {lab=OUTN}
N 660 -220 900 -220 {lab=OUTN}
N 900 -220 1100 -220 {lab=OUTN}
N 420 -180 420 -250 {lab=OUTP}
N 780 -180 780 -250 {lab=OUTP}
N 540 -180 540 -220 {lab=OUTN}
N 660 -180 660 -220 {lab=OUTN}
N 340 -100 380 -100 {lab=LOP}
N 380 -100 620 -100 {lab=LOP}
N 380 -150 380 -100 {lab=LOP}
N 620 -150 620 -100 {lab=LOP}
N 340 -80 500 -80 {lab=LON}
N 500 -80 740 -80 {lab=LON}
N 500 -150 500 -80 {lab=LON}
N 740 -150 740 -80 {lab=LON}
N 420 -120 420 -40 {lab=XP}
N 540 -120 540 -40 {lab=XP}
N 160 -40 420 -40 {lab=XP}
N 420 -40 540 -40 {lab=XP}
N 160 -60 160 -40 {lab=XP}
N 660 -120 660 -40 {lab=XN}
N 780 -120 780 -40 {lab=XN}
N 660 -40 780 -40 {lab=XN}
N 780 -40 1000 -40 {lab=XN}
N 1000 -60 1000 -40 {lab=XN}
N 420 220 420 -40 {lab=XP}
N 660 220 660 -40 {lab=XN}
N 160 -120 160 -500 {lab=VDD}
N 160 -90 160 -120 {lab=VDD}
N 1000 -120 1000 -500 {lab=VDD}
N 1000 -90 1000 -120 {lab=VDD}
N 120 -90 120 -10 {lab=VBPF}
N 960 -90 960 -10 {lab=VBPF}
N 120 -10 960 -10 {lab=VBPF}
N 960 -10 1200 -10 {lab=VBPF}
N 1200 -10 1300 -10 {lab=VBPF}
N 1200 -50 1200 -10 {lab=VBPF}
N 1300 -70 1300 -500 {lab=VDD}
N 1200 -130 1200 -110 {lab=VBP}
N 200 -190 200 500 {lab=GNDL}
N 1100 -160 1100 500 {lab=GNDL}
N 340 250 380 250 {lab=RFP}
N 600 250 620 250 {lab=RFN}
N 420 280 420 320 {lab=TAIL}
N 660 280 660 320 {lab=TAIL}
N 420 320 540 320 {lab=TAIL}
N 540 320 660 320 {lab=TAIL}
N 540 350 540 320 {lab=TAIL}
N 540 410 540 500 {lab=GNDL}
N 540 380 540 410 {lab=GNDL}
N 250 300 250 320 {lab=VBN}
N 250 380 350 380 {lab=VBNF}
N 350 380 500 380 {lab=VBNF}
N 350 400 350 380 {lab=VBNF}
N 350 460 350 500 {lab=GNDL}
C {devices/iopin.sym} 140 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 180 500 0 1 {name=p2 lab=GNDL}
C {devices/ipin.sym} 340 250 0 0 {name=p3 lab=RFP}
C {devices/ipin.sym} 600 250 0 0 {name=p4 lab=RFN}
C {devices/ipin.sym} 340 -100 0 0 {name=p5 lab=LOP}
C {devices/ipin.sym} 340 -80 0 0 {name=p6 lab=LON}
C {devices/ipin.sym} 250 300 1 0 {name=p7 lab=VBN}
C {devices/ipin.sym} 1200 -130 1 0 {name=p8 lab=VBP}
C {devices/opin.sym} 200 -250 0 1 {name=p9 lab=OUTP}
C {devices/opin.sym} 1100 -220 0 0 {name=p10 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=Rlp W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=Rln W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -220 0 0 {name=Cip model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -190 0 0 {name=Cin model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -150 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -150 0 0 {name=M5 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -150 0 0 {name=M6 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -90 0 0 {name=Mb1 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -90 0 0 {name=Mb2 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1200 -80 0 0 {name=Rfp W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -40 0 0 {name=Cfp model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M1 L=0.25 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 250 0 0 {name=M2 L=0.25 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 380 0 0 {name=Mt L=1 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 250 350 0 0 {name=Rfn W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 430 0 0 {name=Cfn model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 300 -40 0 0 {name=w1 sig_type=std_logic lab=XP}
C {devices/lab_wire.sym} 900 -40 0 0 {name=w2 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} 480 320 0 0 {name=w3 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 420 380 0 0 {name=w4 sig_type=std_logic lab=VBNF}
C {devices/lab_wire.sym} 600 -10 0 0 {name=w5 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 420 250 0 1 {name=l1 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 660 250 0 1 {name=l2 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l3 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l4 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l5 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l6 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l7 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l8 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l9 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 230 350 0 0 {name=l10 sig_type=std_logic lab=GNDL}
T {LOADS AND IF POLE} 180 -580 0 0 0.2 0.2 {}
T {3 k, drop 0.42 V at tt} 420 -410 0 0 0.2 0.2 {}
T {2.6 pF, IF pole near 20 MHz} 1080 -270 0 0 0.2 0.2 {}
T {LO QUAD} 380 -290 0 0 0.2 0.2 {}
T {short and small, keeps the XP pole high} 380 -265 0 0 0.2 0.2 {}
T {BLEED 25 PERCENT} 20 -160 0 0 0.2 0.2 {}
T {2.5 VBP units, 50 uA} 20 -140 0 0 0.2 0.2 {}
T {BIAS FILTERS} 1260 -175 0 0 0.2 0.2 {}
T {5 pF to VDD, the bleed gate reference} 1280 30 0 0 0.2 0.2 {}
T {200k and 5 pF on VBP} 1260 -150 0 0 0.2 0.2 {}
T {TAIL AND RF PAIR} 700 220 0 0 0.2 0.2 {}
T {Vov 0.18 V at tt sets P1dB} 420 160 0 0 0.2 0.2 {}
T {matched to M1, common centroid} 760 240 0 0 0.2 0.2 {}
T {20 VBN units, 0.37 mA at tt, Vdsat under 0.15 V at ff_hot} 660 390 0 0 0.2 0.2 {}
T {200k with Cfn, 0.16 MHz corner keeps VBN noise off the IF} 20 410 0 0 0.2 0.2 {}
T {5 pF} 440 470 0 0 0.2 0.2 {}
