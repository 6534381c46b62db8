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
N 1160 120 1300 120 {}
N 1300 60 1300 50 {}
N 1300 50 1400 50 {}
N 1400 50 1400 170 {}
N 1400 170 1460 170 {}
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
N 880 340 880 250 {}
N 1520 -230 1520 -300 {}
N 1520 -170 1520 -150 {}
N 1520 -150 1520 -110 {}
N 1520 -110 1520 -30 {}
N 1820 -230 1820 -300 {}
N 1820 -170 1820 -150 {}
N 1820 -150 1820 -40 {}
N 1820 -40 1820 -30 {}
N 1520 0 1610 0 {}
N 1820 0 1910 0 {}
N 1520 30 1520 80 {}
N 1520 80 1570 80 {}
N 1570 80 1580 80 {}
N 1580 80 1670 80 {}
N 1670 80 1820 80 {}
N 1820 80 1820 30 {}
N 1570 140 1570 440 {}
N 1670 80 1670 190 {}
N 1670 250 1670 440 {}
N 1670 220 1770 220 {}
N 1770 220 1770 440 {}
N 1630 220 1630 340 {}
N 1520 -110 2120 -110 {}
N 2120 -110 2660 -110 {}
N 2660 -110 2660 0 {}
N 2660 0 2680 0 {}
N 1820 -40 2220 -40 {}
N 2220 -40 2360 -40 {}
N 2360 -40 2360 0 {}
N 2360 0 2380 0 {}
N 2120 -50 2120 440 {}
N 2220 20 2220 440 {}
N 2420 -230 2420 -300 {}
N 2420 -170 2420 -150 {}
N 2420 -150 2420 -130 {}
N 2420 -130 2420 -30 {}
N 2720 -230 2720 -300 {}
N 2720 -170 2720 -150 {}
N 2720 -150 2720 -60 {}
N 2720 -60 2720 -30 {}
N 2420 0 2510 0 {}
N 2720 0 2810 0 {}
N 2420 30 2420 80 {}
N 2420 80 2470 80 {}
N 2470 80 2480 80 {}
N 2480 80 2570 80 {}
N 2570 80 2720 80 {}
N 2720 80 2720 30 {}
N 2470 140 2470 440 {}
N 2570 80 2570 190 {}
N 2570 250 2570 440 {}
N 2570 220 2670 220 {}
N 2670 220 2670 440 {}
N 2530 220 2530 340 {}
N 2420 -130 3020 -130 {}
N 3020 -130 3560 -130 {}
N 3560 -130 3560 0 {}
N 3560 0 3580 0 {}
N 2720 -60 3120 -60 {}
N 3120 -60 3260 -60 {}
N 3260 -60 3260 0 {}
N 3260 0 3280 0 {}
N 3020 -70 3020 440 {}
N 3120 0 3120 440 {}
N 3320 -230 3320 -300 {}
N 3320 -170 3320 -150 {}
N 3320 -150 3320 -110 {}
N 3320 -110 3320 -30 {}
N 3620 -230 3620 -300 {}
N 3620 -170 3620 -150 {}
N 3620 -150 3620 -40 {}
N 3620 -40 3620 -30 {}
N 3320 0 3410 0 {}
N 3620 0 3710 0 {}
N 3320 30 3320 80 {}
N 3320 80 3370 80 {}
N 3370 80 3380 80 {}
N 3380 80 3470 80 {}
N 3470 80 3620 80 {}
N 3620 80 3620 30 {}
N 3370 140 3370 440 {}
N 3470 80 3470 190 {}
N 3470 250 3470 440 {}
N 3470 220 3570 220 {}
N 3570 220 3570 440 {}
N 3430 220 3430 340 {}
N 3320 -110 3920 -110 {}
N 3920 -110 4460 -110 {}
N 4460 -110 4460 0 {}
N 4460 0 4480 0 {}
N 3620 -40 4020 -40 {}
N 4020 -40 4160 -40 {}
N 4160 -40 4160 0 {}
N 4160 0 4180 0 {}
N 3920 -50 3920 440 {}
N 4020 20 4020 440 {}
N 4220 -230 4220 -300 {}
N 4220 -170 4220 -150 {}
N 4220 -150 4220 -130 {}
N 4220 -130 4220 -30 {}
N 4520 -230 4520 -300 {}
N 4520 -170 4520 -150 {}
N 4520 -150 4520 -60 {}
N 4520 -60 4520 -30 {}
N 4220 0 4310 0 {}
N 4520 0 4610 0 {}
N 4220 30 4220 80 {}
N 4220 80 4270 80 {}
N 4270 80 4280 80 {}
N 4280 80 4370 80 {}
N 4370 80 4520 80 {}
N 4520 80 4520 30 {}
N 4270 140 4270 440 {}
N 4370 80 4370 190 {}
N 4370 250 4370 440 {}
N 4370 220 4470 220 {}
N 4470 220 4470 440 {}
N 4330 220 4330 340 {}
N 4220 -130 4820 -130 {}
N 4820 -130 5360 -130 {}
N 5360 -130 5360 0 {}
N 5360 0 5380 0 {}
N 4520 -60 4920 -60 {}
N 4920 -60 5060 -60 {}
N 5060 -60 5060 0 {}
N 5060 0 5080 0 {}
N 4820 -70 4820 440 {}
N 4920 0 4920 440 {}
N 5120 -230 5120 -300 {}
N 5120 -170 5120 -150 {}
N 5120 -150 5120 -110 {}
N 5120 -110 5120 -30 {}
N 5420 -230 5420 -300 {}
N 5420 -170 5420 -150 {}
N 5420 -150 5420 -40 {}
N 5420 -40 5420 -30 {}
N 5120 0 5210 0 {}
N 5420 0 5510 0 {}
N 5120 30 5120 80 {}
N 5120 80 5170 80 {}
N 5170 80 5180 80 {}
N 5180 80 5270 80 {}
N 5270 80 5420 80 {}
N 5420 80 5420 30 {}
N 5170 140 5170 440 {}
N 5270 80 5270 190 {}
N 5270 250 5270 440 {}
N 5270 220 5370 220 {}
N 5370 220 5370 440 {}
N 5230 220 5230 340 {}
N 5120 -110 5900 -110 {}
N 5420 -40 5900 -40 {}
N -500 -300 820 -300 {}
N 820 -300 1520 -300 {}
N 1520 -300 1820 -300 {}
N 1820 -300 2420 -300 {}
N 2420 -300 2720 -300 {}
N 2720 -300 3320 -300 {}
N 3320 -300 3620 -300 {}
N 3620 -300 4220 -300 {}
N 4220 -300 4520 -300 {}
N 4520 -300 5120 -300 {}
N 5120 -300 5420 -300 {}
N -500 440 260 440 {}
N 260 440 920 440 {}
N 920 440 1020 440 {}
N 1020 440 1160 440 {}
N 1160 440 1570 440 {}
N 1570 440 1670 440 {}
N 1670 440 1770 440 {}
N 1770 440 2120 440 {}
N 2120 440 2220 440 {}
N 2220 440 2470 440 {}
N 2470 440 2570 440 {}
N 2570 440 2670 440 {}
N 2670 440 3020 440 {}
N 3020 440 3120 440 {}
N 3120 440 3370 440 {}
N 3370 440 3470 440 {}
N 3470 440 3570 440 {}
N 3570 440 3920 440 {}
N 3920 440 4020 440 {}
N 4020 440 4270 440 {}
N 4270 440 4370 440 {}
N 4370 440 4470 440 {}
N 4470 440 4820 440 {}
N 4820 440 4920 440 {}
N 4920 440 5170 440 {}
N 5170 440 5270 440 {}
N 5270 440 5370 440 {}
N -500 340 880 340 {}
N 880 340 1630 340 {}
N 1630 340 2530 340 {}
N 2530 340 3430 340 {}
N 3430 340 4330 340 {}
N 4330 340 5230 340 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 440 0 1 {name=p2 lab=GNDL}
C {devices/iopin.sym} -500 240 0 1 {name=p3 lab=LOGND}
C {devices/ipin.sym} -500 100 0 0 {name=p4 lab=LO}
C {devices/ipin.sym} -500 340 0 0 {name=p5 lab=VBR}
C {sky130_fd_pr/res_generic_po.sym} -300 160 0 0 {name=RT W=10 L=10.3 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 30 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 60 2 1 {name=RB W=0.35 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 60 0 0 {name=RCM W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MCM L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 150 0 0 {name=CCM model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/capa.sym} 260 30 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_wire.sym} 700 120 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 60 0 0 {name=l3 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 800 60 0 0 {name=l4 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/res_high_po.sym} 1300 90 0 0 {name=RBN W=0.35 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 90 0 0 {name=l61 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CCN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l62 sig_type=std_logic lab=LOGND}
C {devices/capa.sym} 1460 200 0 0 {name=Cw15 value=5f m=1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l63 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1560 50 0 0 {name=l64 sig_type=std_logic lab=INN}
C {sky130_fd_pr/res_high_po.sym} 1520 -200 0 0 {name=RL1A W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l5 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1520 -150 0 0 {name=l6 sig_type=std_logic lab=OUT1N}
C {sky130_fd_pr/res_high_po.sym} 1820 -200 0 0 {name=RL1B W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l7 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1820 -150 0 0 {name=l8 sig_type=std_logic lab=OUT1P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M1A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1610 0 0 1 {name=l9 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M1B L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1910 0 0 1 {name=l10 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1580 80 0 0 {name=l11 sig_type=std_logic lab=TAIL1}
C {devices/capa.sym} 1570 110 0 0 {name=Cw2 value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 1650 220 0 0 {name=MT1 L=1 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2120 -80 0 0 {name=Cw3 value=10f m=1}
C {devices/capa.sym} 2220 -10 0 0 {name=Cw4 value=10f m=1}
C {sky130_fd_pr/res_high_po.sym} 2420 -200 0 0 {name=RL2A W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l12 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 2420 -150 0 0 {name=l13 sig_type=std_logic lab=OUT2N}
C {sky130_fd_pr/res_high_po.sym} 2720 -200 0 0 {name=RL2B W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -200 0 0 {name=l14 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 2720 -150 0 0 {name=l15 sig_type=std_logic lab=OUT2P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M2A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2510 0 0 1 {name=l16 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M2B L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2810 0 0 1 {name=l17 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 2480 80 0 0 {name=l18 sig_type=std_logic lab=TAIL2}
C {devices/capa.sym} 2470 110 0 0 {name=Cw5 value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 2550 220 0 0 {name=MT2 L=1 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3020 -100 0 0 {name=Cw6 value=10f m=1}
C {devices/capa.sym} 3120 -30 0 0 {name=Cw7 value=10f m=1}
C {sky130_fd_pr/res_high_po.sym} 3320 -200 0 0 {name=RL3A W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l19 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 3320 -150 0 0 {name=l20 sig_type=std_logic lab=OUT3N}
C {sky130_fd_pr/res_high_po.sym} 3620 -200 0 0 {name=RL3B W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -200 0 0 {name=l21 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 3620 -150 0 0 {name=l22 sig_type=std_logic lab=OUT3P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=M3A L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3410 0 0 1 {name=l23 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M3B L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3710 0 0 1 {name=l24 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 3380 80 0 0 {name=l25 sig_type=std_logic lab=TAIL3}
C {devices/capa.sym} 3370 110 0 0 {name=Cw8 value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 3450 220 0 0 {name=MT3 L=1 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3920 -80 0 0 {name=Cw9 value=10f m=1}
C {devices/capa.sym} 4020 -10 0 0 {name=Cw10 value=10f m=1}
C {sky130_fd_pr/res_high_po.sym} 4220 -200 0 0 {name=RL4A W=1.41 L=4.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -200 0 0 {name=l26 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 4220 -150 0 0 {name=l27 sig_type=std_logic lab=OUT4N}
C {sky130_fd_pr/res_high_po.sym} 4520 -200 0 0 {name=RL4B W=1.41 L=4.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -200 0 0 {name=l28 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 4520 -150 0 0 {name=l29 sig_type=std_logic lab=OUT4P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 0 0 0 {name=M4A L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4310 0 0 1 {name=l30 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=M4B L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4610 0 0 1 {name=l31 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 4280 80 0 0 {name=l32 sig_type=std_logic lab=TAIL4}
C {devices/capa.sym} 4270 110 0 0 {name=Cw11 value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 4350 220 0 0 {name=MT4 L=1 W=48 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4820 -100 0 0 {name=Cw12 value=10f m=1}
C {devices/capa.sym} 4920 -30 0 0 {name=Cw13 value=10f m=1}
C {sky130_fd_pr/res_high_po.sym} 5120 -200 0 0 {name=RL5A W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 -200 0 0 {name=l33 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 5120 -150 0 0 {name=l34 sig_type=std_logic lab=LON}
C {sky130_fd_pr/res_high_po.sym} 5420 -200 0 0 {name=RL5B W=2.85 L=2.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 -200 0 0 {name=l35 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 5420 -150 0 0 {name=l36 sig_type=std_logic lab=LOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 0 0 0 {name=M5A L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5210 0 0 1 {name=l37 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 0 0 0 {name=M5B L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5510 0 0 1 {name=l38 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 5180 80 0 0 {name=l39 sig_type=std_logic lab=TAIL5}
C {devices/capa.sym} 5170 110 0 0 {name=Cw14 value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 5250 220 0 0 {name=MT5 L=1 W=192 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/opin.sym} 5900 -40 0 0 {name=p6 lab=LOP}
C {devices/opin.sym} 5900 -110 0 0 {name=p7 lab=LON}
T {LO INPUT} -420 -120 0 0 0.3 0.3 {}
T {50 ohm at tt, only path to LOGND} -180 150 0 0 0.2 0.2 {}
T {0.52 pF, bottom plate on the pin} 20 75 0 0 0.2 0.2 {}
T {INPUT BIAS} 420 -120 0 0 0.3 0.3 {}
T {wire estimate} 275 53 0 0 0.2 0.2 {}
T {10 k, so the input DC settles} 560 50 0 0 0.2 0.2 {}
T {within a few LO periods} 560 72 0 0 0.2 0.2 {}
T {VCM = VDD - 0.25 V} 930 50 0 0 0.2 0.2 {}
T {one VBR unit} 1040 240 0 0 0.2 0.2 {}
T {holds the reference input} 1190 200 0 0 0.2 0.2 {}
T {at AC ground} 1190 222 0 0 0.2 0.2 {}
T {RBN and CCN copy RB and CC, so INN} 1180 270 0 0 0.2 0.2 {}
T {takes the same share of the VCM ripple} 1180 292 0 0 0.2 0.2 {}
T {as INP and the limiter sees no} 1180 314 0 0 0.2 0.2 {}
T {supply-borne offset} 1180 336 0 0 0.2 0.2 {}
T {wire estimate} 1585 133 0 0 0.2 0.2 {}
T {FIRST STAGE} 1500 -360 0 0 0.3 0.3 {}
T {3.6 k, 0.6 V swing} 1625 -205 0 0 0.2 0.2 {}
T {small pair, so its tail node slews little} 1850 105 0 0 0.2 0.2 {}
T {and the duty holds at 1 GHz} 1850 127 0 0 0.2 0.2 {}
T {4 units of VBR, 0.16 mA} 1790 210 0 0 0.2 0.2 {}
T {wire estimate} 2135 -117 0 0 0.2 0.2 {}
T {wire estimate} 2235 -47 0 0 0.2 0.2 {}
T {wire estimate} 2485 133 0 0 0.2 0.2 {}
T {SECOND STAGE} 2400 -360 0 0 0.3 0.3 {}
T {3.6 k, 0.6 V swing} 2525 -205 0 0 0.2 0.2 {}
T {gain of about 3.5 at tt} 2750 105 0 0 0.2 0.2 {}
T {4 units of VBR, 0.16 mA} 2690 210 0 0 0.2 0.2 {}
T {wire estimate} 3035 -137 0 0 0.2 0.2 {}
T {wire estimate} 3135 -67 0 0 0.2 0.2 {}
T {wire estimate} 3385 133 0 0 0.2 0.2 {}
T {THIRD STAGE} 3300 -360 0 0 0.3 0.3 {}
T {3.6 k, 0.6 V swing} 3425 -205 0 0 0.2 0.2 {}
T {gain of about 3.5 at tt} 3650 105 0 0 0.2 0.2 {}
T {4 units of VBR, 0.16 mA} 3590 210 0 0 0.2 0.2 {}
T {wire estimate} 3935 -117 0 0 0.2 0.2 {}
T {wire estimate} 4035 -47 0 0 0.2 0.2 {}
T {wire estimate} 4285 133 0 0 0.2 0.2 {}
T {FOURTH STAGE} 4200 -360 0 0 0.3 0.3 {}
T {1.4 k, 0.34 V swing} 4325 -205 0 0 0.2 0.2 {}
T {just enough swing to switch the output pair,} 4550 105 0 0 0.2 0.2 {}
T {so the charge of its large tail moves little} 4550 127 0 0 0.2 0.2 {}
T {6 units of VBR, 0.25 mA} 4490 210 0 0 0.2 0.2 {}
T {wire estimate} 4835 -137 0 0 0.2 0.2 {}
T {wire estimate} 4935 -67 0 0 0.2 0.2 {}
T {wire estimate} 5185 133 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 5100 -360 0 0 0.3 0.3 {}
T {470 ohm, 0.45 V swing} 5225 -205 0 0 0.2 0.2 {}
T {from VDD} 5225 -183 0 0 0.2 0.2 {}
T {small to keep the fourth stage fast} 5450 105 0 0 0.2 0.2 {}
T {24 units of VBR, 0.96 mA} 5390 210 0 0 0.2 0.2 {}
