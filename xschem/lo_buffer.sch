v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=GNDL}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=LOGND}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=LO}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VBR}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=LOP}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=LON}
T {LO INPUT} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 100 0 0 {name=RT W=10 L=10.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l10 lab=LO}
C {devices/lab_pin.sym} 0 130 0 1 {name=l11 lab=LOGND}
T {50 ohm at tt, only path to LOGND} -60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l14 lab=INP}
C {devices/lab_pin.sym} 160 130 0 1 {name=l15 lab=LO}
T {1.8 pF, bottom plate on the pin} 100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=RB W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=INP}
C {devices/lab_pin.sym} 300 100 0 0 {name=l20 lab=GNDL}
T {31 k, corner 3 MHz with CC} 260 160 0 0 0.2 0.2 {}
T {INPUT BIAS} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 100 0 0 {name=RCM W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 70 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 480 130 0 1 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 460 100 0 0 {name=l26 lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MCM L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 1 {name=l28 lab=VCM}
C {devices/lab_pin.sym} 560 100 0 0 {name=l29 lab=VBR}
C {devices/lab_pin.sym} 600 130 0 1 {name=l30 lab=GNDL}
C {devices/lab_pin.sym} 600 100 0 1 {name=l31 lab=GNDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l33 lab=VCM}
C {devices/lab_pin.sym} 720 130 0 1 {name=l34 lab=GNDL}
T {one VBR unit, VCM = VDD - 0.25 V} 440 160 0 0 0.2 0.2 {}
T {holds the reference input at AC ground} 600 200 0 0 0.2 0.2 {}
T {FIRST STAGE} 900 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -100 0 0 {name=RL1A W=1.41 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l40 lab=OUT1N}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l41 lab=GNDL}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RL1B W=1.41 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l44 lab=OUT1P}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l45 lab=GNDL}
T {1.25 k, 0.6 V swing} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M1A L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l48 lab=OUT1N}
C {devices/lab_pin.sym} 880 100 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 920 130 0 1 {name=l50 lab=TAIL1}
C {devices/lab_pin.sym} 920 100 0 1 {name=l51 lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 100 0 0 {name=M1B L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l53 lab=OUT1P}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l54 lab=VCM}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l55 lab=TAIL1}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l56 lab=GNDL}
T {wide for gm, input is driven from 25 ohm} 900 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MT1 L=1 W=96 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l59 lab=TAIL1}
C {devices/lab_pin.sym} 980 280 0 0 {name=l60 lab=VBR}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l61 lab=GNDL}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l62 lab=GNDL}
T {12 units of VBR, 0.48 mA} 1040 320 0 0 0.2 0.2 {}
T {SECOND STAGE} 1400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -100 0 0 {name=RL2A W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l67 lab=LON}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l68 lab=GNDL}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RL2B W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l71 lab=LOP}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l72 lab=GNDL}
T {470 ohm, 0.45 V swing from VDD} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M2A L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l75 lab=LON}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l76 lab=OUT1P}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l77 lab=TAIL2}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l78 lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 100 0 0 {name=M2B L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l80 lab=LOP}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l81 lab=OUT1N}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l82 lab=TAIL2}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l83 lab=GNDL}
T {small to keep the first stage fast} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=MT2 L=1 W=192 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l86 lab=TAIL2}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l87 lab=VBR}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l88 lab=GNDL}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l89 lab=GNDL}
T {24 units of VBR, 0.96 mA} 1540 320 0 0 0.2 0.2 {}
T {WIRE LOADS} 900 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 520 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l93 lab=INP}
C {devices/lab_pin.sym} 920 550 0 1 {name=l94 lab=GNDL}
C {devices/capa.sym} 1040 520 0 0 {name=Cw2 value=10f m=1}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l96 lab=OUT1P}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l97 lab=GNDL}
C {devices/capa.sym} 1160 520 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l99 lab=OUT1N}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l100 lab=GNDL}
C {devices/capa.sym} 1280 520 0 0 {name=Cw4 value=5f m=1}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l102 lab=TAIL1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l103 lab=GNDL}
C {devices/capa.sym} 1400 520 0 0 {name=Cw5 value=5f m=1}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l105 lab=TAIL2}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l106 lab=GNDL}
