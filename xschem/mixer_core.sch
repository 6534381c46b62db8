v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=GNDL}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=RFP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=RFN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=LOP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=LON}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=OUTN}
T {BIAS FILTERS} -420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=Rfn W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -30 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -100 30 0 1 {name=l12 sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} -120 0 0 0 {name=l13 sig_type=std_logic lab=GNDL}
T {200k with Cfn, 0.16 MHz corner keeps VBN noise off the IF} -10 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 150 0 0 {name=Cfn model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 120 0 1 {name=l14 sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} -100 180 0 1 {name=l15 sig_type=std_logic lab=GNDL}
T {5 pF} -10 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 300 0 0 {name=Rfp W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 270 0 1 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -100 330 0 1 {name=l17 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} -120 300 0 0 {name=l18 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 450 0 0 {name=Cfp model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 420 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 480 0 1 {name=l20 sig_type=std_logic lab=VBPF}
T {5 pF to VDD, the bleed gate reference} -10 440 0 0 0.2 0.2 {}
T {TAIL AND RF PAIR} 400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mt L=1 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=GNDL}
T {20 VBN units, 0.36 mA at tt, Vdsat under 0.15 V at ff_hot} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=M1 L=0.25 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l25 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 420 180 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 sig_type=std_logic lab=GNDL}
T {Vov 0.18 V at tt sets P1dB} 490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.25 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=GNDL}
T {matched to M1, common centroid} 490 290 0 0 0.2 0.2 {}
T {BLEED 25 PERCENT} 900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mb1 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2.5 VBP units, 50 uA} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=Mb2 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 180 0 1 {name=l37 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 880 150 0 0 {name=l38 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 920 120 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 150 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {LO QUAD} 1400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l43 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=GNDL}
T {short and small, keeps the XP pole high} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l46 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l47 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l48 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M5 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l50 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l51 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l52 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 450 0 0 {name=M6 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l53 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l54 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l55 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l56 sig_type=std_logic lab=GNDL}
T {LOADS AND IF POLE} 1900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=Rlp W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l58 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l59 sig_type=std_logic lab=GNDL}
T {3 k, drop 0.43 V at tt} 1990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 150 0 0 {name=Rln W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 120 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 180 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l62 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=Cip model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l63 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l64 sig_type=std_logic lab=GNDL}
T {2.6 pF, IF pole near 20 MHz} 1990 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 450 0 0 {name=Cin model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l66 sig_type=std_logic lab=GNDL}
