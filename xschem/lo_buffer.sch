v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 100 -300 100 {}
N -300 100 0 100 {}
N 0 100 0 60 {}
N -300 100 -300 130 {}
N -300 190 -300 240 {}
N -300 240 -500 240 {}
N 0 0 200 0 {}
N 200 0 260 0 {}
N 260 0 440 0 {}
N 440 0 1480 0 {}
N 260 60 260 440 {}
N 440 30 440 0 {}
N 440 90 440 120 {}
N 440 120 700 120 {}
N 700 120 820 120 {}
N 820 120 920 120 {}
N 920 120 1160 120 {}
N 1160 120 1400 120 {}
N 1400 120 1400 50 {}
N 1400 50 1740 50 {}
N 1740 50 1740 0 {}
N 1740 0 1780 0 {}
N 820 30 820 -300 {}
N 820 90 820 120 {}
N 920 120 920 220 {}
N 920 280 920 440 {}
N 920 250 1020 250 {}
N 1020 250 1020 440 {}
N 1160 180 1160 440 {}
N 1520 -230 1520 -300 {}
N 1520 -170 1520 -130 {}
N 1520 -130 1520 -110 {}
N 1520 -110 1520 -30 {}
N 1520 0 1610 0 {}
N 1820 -230 1820 -300 {}
N 1820 -170 1820 -130 {}
N 1820 -130 1820 -40 {}
N 1820 -40 1820 -30 {}
N 1820 0 1910 0 {}
N 1520 30 1520 80 {}
N 1520 80 1570 80 {}
N 1570 80 1580 80 {}
N 1580 80 1670 80 {}
N 1670 80 1820 80 {}
N 1820 80 1820 30 {}
N 1670 80 1670 190 {}
N 1670 250 1670 440 {}
N 1670 220 1770 220 {}
N 1770 220 1770 440 {}
N 1570 140 1570 440 {}
N 1520 -110 1920 -110 {}
N 1920 -110 2000 -110 {}
N 2000 -110 2610 -110 {}
N 2610 -110 2610 0 {}
N 2610 0 2630 0 {}
N 1820 -40 2100 -40 {}
N 2100 -40 2260 -40 {}
N 2260 -40 2260 0 {}
N 2260 0 2280 0 {}
N 2000 -50 2000 440 {}
N 2100 20 2100 440 {}
N 2320 -230 2320 -300 {}
N 2320 -170 2320 -140 {}
N 2320 -140 2320 -30 {}
N 2320 0 2410 0 {}
N 2670 -230 2670 -300 {}
N 2670 -170 2670 -100 {}
N 2670 -100 2670 -30 {}
N 2670 0 2760 0 {}
N 2320 30 2320 80 {}
N 2320 80 2380 80 {}
N 2380 80 2495 80 {}
N 2495 80 2670 80 {}
N 2670 80 2670 30 {}
N 2495 80 2495 190 {}
N 2495 250 2495 440 {}
N 2495 220 2595 220 {}
N 2595 220 2595 440 {}
N 2380 140 2380 440 {}
N 2670 -100 3100 -100 {}
N 2320 -140 3100 -140 {}
N -500 340 880 340 {}
N 880 340 1630 340 {}
N 1630 340 2455 340 {}
N 880 340 880 250 {}
N 1630 340 1630 220 {}
N 2455 340 2455 220 {}
N -500 -300 820 -300 {}
N 820 -300 1520 -300 {}
N 1520 -300 1820 -300 {}
N 1820 -300 2320 -300 {}
N 2320 -300 2670 -300 {}
N -500 440 260 440 {}
N 260 440 920 440 {}
N 920 440 1020 440 {}
N 1020 440 1160 440 {}
N 1160 440 1570 440 {}
N 1570 440 1670 440 {}
N 1670 440 1770 440 {}
N 1770 440 2000 440 {}
N 2000 440 2100 440 {}
N 2100 440 2380 440 {}
N 2380 440 2495 440 {}
N 2495 440 2595 440 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 440 0 1 {name=p2 lab=GNDL}
C {devices/iopin.sym} -500 240 0 1 {name=p3 lab=LOGND}
C {devices/ipin.sym} -500 100 0 0 {name=p4 lab=LO}
C {devices/ipin.sym} -500 340 0 0 {name=p5 lab=VBR}
C {devices/opin.sym} 3100 -100 0 0 {name=p6 lab=LOP}
C {devices/opin.sym} 3100 -140 0 0 {name=p7 lab=LON}
C {sky130_fd_pr/res_generic_po.sym} -300 160 0 0 {name=RT W=10 L=10.3 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 30 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 60 2 1 {name=RB W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 60 0 0 {name=RCM W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MCM L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 150 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1520 -200 0 0 {name=RL1A W=1.41 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -200 0 0 {name=RL1B W=1.41 L=4.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M1A L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M1B L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 220 0 0 {name=MT1 L=1 W=96 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2320 -200 0 0 {name=RL2A W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2670 -200 0 0 {name=RL2B W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=M2A L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2650 0 0 0 {name=M2B L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2475 220 0 0 {name=MT2 L=1 W=192 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 260 30 0 0 {name=Cw1 value=5f m=1}
C {devices/capa.sym} 2100 -10 0 0 {name=Cw2 value=10f m=1}
C {devices/capa.sym} 2000 -80 0 0 {name=Cw3 value=10f m=1}
C {devices/capa.sym} 1570 110 0 0 {name=Cw4 value=5f m=1}
C {devices/capa.sym} 2380 110 0 0 {name=Cw5 value=5f m=1}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_wire.sym} 700 120 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 60 0 0 {name=l3 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 800 60 0 0 {name=l4 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l5 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1610 0 0 1 {name=l6 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l7 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1910 0 0 1 {name=l8 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1520 -130 0 0 {name=l9 sig_type=std_logic lab=OUT1N}
C {devices/lab_wire.sym} 1820 -130 0 0 {name=l10 sig_type=std_logic lab=OUT1P}
C {devices/lab_wire.sym} 1580 80 0 0 {name=l11 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} 2300 -200 0 0 {name=l12 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2410 0 0 1 {name=l13 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2650 -200 0 0 {name=l14 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l15 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 2380 80 0 0 {name=l16 sig_type=std_logic lab=TAIL2}
T {LO INPUT} -420 -120 0 0 0.3 0.3 {}
T {50 ohm at tt, only path to LOGND} -180 150 0 0 0.2 0.2 {}
T {1.8 pF, bottom plate on the pin} 20 75 0 0 0.2 0.2 {}
T {INPUT BIAS} 420 -120 0 0 0.3 0.3 {}
T {wire estimate} 275 53 0 0 0.2 0.2 {}
T {31 k, corner 3 MHz with CC} 560 50 0 0 0.2 0.2 {}
T {VCM = VDD - 0.25 V} 930 50 0 0 0.2 0.2 {}
T {one VBR unit} 1040 240 0 0 0.2 0.2 {}
T {holds the reference input} 1190 200 0 0 0.2 0.2 {}
T {at AC ground} 1190 222 0 0 0.2 0.2 {}
T {FIRST STAGE} 1500 -360 0 0 0.3 0.3 {}
T {1.25 k, 0.6 V swing} 1630 -205 0 0 0.2 0.2 {}
T {wide for gm, input is driven from 25 ohm} 1540 -150 0 0 0.2 0.2 {}
T {12 units of VBR, 0.48 mA} 1790 210 0 0 0.2 0.2 {}
T {wire estimate} 1585 133 0 0 0.2 0.2 {}
T {wire estimate} 2015 -57 0 0 0.2 0.2 {}
T {wire estimate} 2115 13 0 0 0.2 0.2 {}
T {SECOND STAGE} 2300 -360 0 0 0.3 0.3 {}
T {470 ohm, 0.45 V swing} 2430 -205 0 0 0.2 0.2 {}
T {from VDD} 2430 -183 0 0 0.2 0.2 {}
T {small to keep the first stage fast} 2820 -10 0 0 0.2 0.2 {}
T {24 units of VBR, 0.96 mA} 2615 210 0 0 0.2 0.2 {}
T {wire estimate} 2395 133 0 0 0.2 0.2 {}
