v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -280 -230 -280 -700 {}
N -280 -170 -280 -140 {}
N -280 -140 -100 -140 {}
N -100 -140 20 -140 {}
N -280 -200 -190 -200 {}
N 20 -590 20 -700 {}
N 20 -560 110 -560 {}
N -20 -560 -20 -640 {}
N 20 240 -40 240 {}
N -40 240 -40 300 {}
N -40 300 -20 300 {}
N 20 330 20 540 {}
N 20 300 110 300 {}
N 20 -530 20 -300 {}
N 20 -300 20 -140 {}
N 20 -140 20 0 {}
N 20 0 20 240 {}
N 20 240 20 270 {}
N 420 -590 420 -700 {}
N 420 -560 510 -560 {}
N 380 -560 380 -500 {}
N 380 -500 420 -500 {}
N 380 -560 380 -640 {}
N 20 0 380 0 {}
N 420 -530 420 -500 {}
N 420 -500 420 -400 {}
N 420 -400 420 -300 {}
N 420 -300 420 -30 {}
N 420 0 510 0 {}
N 420 -400 520 -400 {}
N 420 30 420 60 {}
N 420 60 420 100 {}
N 420 100 420 170 {}
N 420 230 420 540 {}
N 420 100 300 100 {}
N 820 -590 820 -700 {}
N 820 -560 910 -560 {}
N 780 -560 780 -640 {}
N 820 240 760 240 {}
N 760 240 760 300 {}
N 760 300 780 300 {}
N 820 330 820 540 {}
N 820 300 910 300 {}
N 820 -530 820 -300 {}
N 820 -300 820 -160 {}
N 820 -160 820 240 {}
N 820 240 820 270 {}
N 820 -160 1150 -160 {}
N 1150 -160 1150 -130 {}
N 1150 -70 1150 450 {}
N 1150 450 1250 450 {}
N 1250 450 5100 450 {}
N 1250 510 1250 540 {}
N 1520 -590 1520 -700 {}
N 1520 -560 1610 -560 {}
N 1480 -560 1480 -640 {}
N 1520 240 1460 240 {}
N 1460 240 1460 300 {}
N 1460 300 1480 300 {}
N 1520 330 1520 540 {}
N 1520 300 1610 300 {}
N 1520 -530 1520 -300 {}
N 1520 -300 1520 100 {}
N 1520 100 1520 240 {}
N 1520 240 1520 270 {}
N 1520 100 1400 100 {}
N 1460 300 1460 370 {}
N 1920 -590 1920 -700 {}
N 1920 -560 2010 -560 {}
N 1880 -560 1880 -500 {}
N 1880 -500 1920 -500 {}
N 1920 330 1920 540 {}
N 1920 300 2010 300 {}
N 1920 -530 1920 -500 {}
N 1920 -500 1920 -300 {}
N 1920 -300 1920 -160 {}
N 1920 -160 1920 270 {}
N 1920 -160 2250 -160 {}
N 2250 -160 2250 -130 {}
N 2250 -70 2250 60 {}
N 2250 60 2250 410 {}
N 2250 410 5100 410 {}
N 2600 -30 2600 -700 {}
N 2600 30 2600 60 {}
N 2600 60 2250 60 {}
N 2920 -590 2920 -700 {}
N 2920 -560 3010 -560 {}
N 2880 -560 2880 -640 {}
N 2920 240 2860 240 {}
N 2860 240 2860 300 {}
N 2860 300 2880 300 {}
N 2920 330 2920 540 {}
N 2920 300 3010 300 {}
N 2920 -530 2920 -300 {}
N 2920 -300 2920 0 {}
N 2920 0 2920 100 {}
N 2920 100 2920 240 {}
N 2920 240 2920 270 {}
N 2920 100 3000 100 {}
N 2920 0 3300 0 {}
N 3340 0 3430 0 {}
N 3740 0 3640 0 {}
N 3340 30 3340 80 {}
N 3340 80 3400 80 {}
N 3400 80 3540 80 {}
N 3540 80 3640 80 {}
N 3640 80 3740 80 {}
N 3740 80 3740 30 {}
N 3540 80 3540 270 {}
N 3540 330 3540 540 {}
N 3540 300 3630 300 {}
N 3340 -590 3340 -700 {}
N 3340 -560 3250 -560 {}
N 3740 -590 3740 -700 {}
N 3740 -560 3830 -560 {}
N 3700 -560 3700 -500 {}
N 3700 -500 3740 -500 {}
N 3380 -560 3700 -560 {}
N 3340 -530 3340 -450 {}
N 3340 -450 3340 -400 {}
N 3340 -400 3340 -300 {}
N 3340 -300 3340 -30 {}
N 3740 -530 3740 -500 {}
N 3740 -500 3740 -450 {}
N 3740 -450 3740 -400 {}
N 3740 -400 3740 -30 {}
N 3340 -400 3420 -400 {}
N 3740 -400 3640 -400 {}
N 4120 -590 4120 -700 {}
N 4120 -560 4210 -560 {}
N 3340 -300 4000 -300 {}
N 4000 -300 4040 -300 {}
N 4040 -300 4040 -560 {}
N 4040 -560 4080 -560 {}
N 4000 -230 4000 -300 {}
N 4000 -170 4000 -120 {}
N 4000 -120 4120 -120 {}
N 4120 -530 4120 -450 {}
N 4120 -450 4120 -120 {}
N 4120 -120 4120 -50 {}
N 4120 -50 4120 0 {}
N 4120 0 4120 170 {}
N 4120 0 3780 0 {}
N 4120 230 4120 540 {}
N 4120 -50 4220 -50 {}
N 4520 -590 4520 -700 {}
N 4520 -560 4610 -560 {}
N 4040 -560 4040 -620 {}
N 4040 -620 4440 -620 {}
N 4440 -620 4440 -560 {}
N 4440 -560 4480 -560 {}
N 4520 240 4460 240 {}
N 4460 240 4460 300 {}
N 4460 300 4480 300 {}
N 4520 330 4520 540 {}
N 4520 300 4610 300 {}
N 4520 -530 4520 0 {}
N 4520 0 4520 240 {}
N 4520 240 4520 270 {}
N 4520 0 5100 0 {}
N -20 -640 380 -640 {}
N 380 -640 780 -640 {}
N 780 -640 1480 -640 {}
N 1480 -640 2880 -640 {}
N 1460 370 1880 370 {}
N 1880 370 3500 370 {}
N 1880 300 1880 370 {}
N 3500 300 3500 370 {}
N -560 -700 -280 -700 {}
N -280 -700 20 -700 {}
N 20 -700 420 -700 {}
N 420 -700 820 -700 {}
N 820 -700 1520 -700 {}
N 1520 -700 1920 -700 {}
N 1920 -700 2600 -700 {}
N 2600 -700 2920 -700 {}
N 2920 -700 3340 -700 {}
N 3340 -700 3740 -700 {}
N 3740 -700 4120 -700 {}
N 4120 -700 4520 -700 {}
N -560 540 20 540 {}
N 20 540 420 540 {}
N 420 540 820 540 {}
N 820 540 1250 540 {}
N 1250 540 1520 540 {}
N 1520 540 1920 540 {}
N 1920 540 2920 540 {}
N 2920 540 3540 540 {}
N 3540 540 4120 540 {}
N 4120 540 4520 540 {}
C {devices/iopin.sym} -560 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 540 0 1 {name=p2 lab=GNDL}
C {devices/opin.sym} 5100 450 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} 5100 410 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 5100 0 0 0 {name=p5 lab=VBR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=M3 L=4 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=M4 L=4 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=2 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=25.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 420 200 0 0 {name=R1 W=1.41 L=38 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -560 0 0 {name=M6 L=4 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M7 L=4 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M8 L=4 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -560 0 0 {name=M9 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -560 0 0 {name=M10 L=4 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=M11 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3520 300 0 0 {name=M12 L=4 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3320 0 0 0 {name=M13 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 0 0 1 {name=M14 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -560 0 1 {name=M15 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -560 0 0 {name=M16 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -560 0 0 {name=M17 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -560 0 0 {name=M18 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4120 200 0 0 {name=R2 W=1.41 L=160 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=M19 L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 520 -370 0 0 {name=Cw1 value=10f m=1}
C {devices/capa.sym} 300 130 0 0 {name=Cw2 value=5f m=1}
C {devices/capa.sym} 1400 130 0 0 {name=Cw3 value=10f m=1}
C {devices/capa.sym} 3000 130 0 0 {name=Cw4 value=5f m=1}
C {devices/capa.sym} 3640 110 0 0 {name=Cw5 value=5f m=1}
C {devices/capa.sym} 3420 -370 0 0 {name=Cw6 value=10f m=1}
C {devices/capa.sym} 3640 -370 0 0 {name=Cw7 value=5f m=1}
C {devices/capa.sym} 4220 -20 0 0 {name=Cw8 value=10f m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=M20 L=4 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M21 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} -100 -110 0 0 {name=Cw9 value=5f m=1}
C {sky130_fd_pr/res_high_po.sym} 1150 -100 0 0 {name=RFN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 480 0 0 {name=CFN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2250 -100 0 0 {name=RFP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CFP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l1 sig_type=std_logic lab=VBPD}
C {devices/lab_pin.sym} -190 -200 0 1 {name=l2 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 110 -560 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 110 300 0 1 {name=l5 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 20 -300 0 0 {name=l6 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 510 -560 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 510 0 0 1 {name=l9 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l10 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 420 60 0 1 {name=l11 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 400 200 0 0 {name=l12 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 300 160 0 0 {name=l13 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 910 -560 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 910 300 0 1 {name=l15 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 820 -300 0 0 {name=l16 sig_type=std_logic lab=VBND}
C {devices/lab_pin.sym} 1130 -100 0 0 {name=l17 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1610 -560 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1610 300 0 1 {name=l19 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1520 -300 0 0 {name=l20 sig_type=std_logic lab=GW}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l21 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2010 -560 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2010 300 0 1 {name=l23 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 1920 -300 0 0 {name=l24 sig_type=std_logic lab=VBPD}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l25 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3010 -560 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3010 300 0 1 {name=l27 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 2920 -300 0 0 {name=l28 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3000 160 0 0 {name=l29 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3430 0 0 1 {name=l30 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l31 sig_type=std_logic lab=GNDL}
C {devices/lab_wire.sym} 3400 80 0 0 {name=l32 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 3630 300 0 1 {name=l33 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3640 140 0 0 {name=l34 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3250 -560 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3830 -560 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3340 -450 0 0 {name=l37 sig_type=std_logic lab=DRV}
C {devices/lab_wire.sym} 3740 -450 0 0 {name=l38 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 3420 -340 0 0 {name=l39 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 3640 -340 0 0 {name=l40 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 4210 -560 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4120 -450 0 0 {name=l42 sig_type=std_logic lab=VRES}
C {devices/lab_pin.sym} 4100 200 0 0 {name=l43 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 4220 10 0 0 {name=l44 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 4610 -560 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4610 300 0 1 {name=l46 sig_type=std_logic lab=GNDL}
T {start-up, cut off} -110 -212 0 0 0.2 0.2 {}
T {once VBPD falls} -110 -190 0 0 0.2 0.2 {}
T {wire estimate} -85 -87 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE} -300 -780 0 0 0.3 0.3 {}
T {lvt mirror, Vdsat near 0.2 V, L=4} 180 -572 0 0 0.2 0.2 {}
T {for low gds as the supply moves} 180 -550 0 0 0.2 0.2 {}
T {core diode, width sets Iref at tt} 180 288 0 0 0.2 0.2 {}
T {eight units, ratio 8 against M1,} 580 -12 0 0 0.2 0.2 {}
T {wire estimate} 535 -347 0 0 0.2 0.2 {}
T {Iref about 19 uA at tt} 530 188 0 0 0.2 0.2 {}
T {wire estimate} 315 153 0 0 0.2 0.2 {}
T {VBN LINE} 800 -780 0 0 0.3 0.3 {}
T {copy of M3, Iref into the VBN unit} 980 -572 0 0 0.2 0.2 {}
T {VBN unit diode, W/L 20} 980 288 0 0 0.2 0.2 {}
T {for Vdsat near 0.09 V} 980 310 0 0 0.2 0.2 {}
T {200 k with CFN, 0.16 MHz,} 1260 -112 0 0 0.2 0.2 {}
T {quiets VBN at every mirror} 1260 -90 0 0 0.2 0.2 {}
T {5 pF} 1360 470 0 0 0.2 0.2 {}
T {VBP LINE} 1500 -780 0 0 0.3 0.3 {}
T {half of Iref} 1680 -572 0 0 0.2 0.2 {}
T {moderate inversion,} 1680 288 0 0 0.2 0.2 {}
T {Vdsat near 0.12 V} 1680 310 0 0 0.2 0.2 {}
T {wire estimate} 1415 153 0 0 0.2 0.2 {}
T {VBP unit diode, W/L 8} 2080 -572 0 0 0.2 0.2 {}
T {for Vdsat near 0.26 V} 2080 -550 0 0 0.2 0.2 {}
T {sinks Iref from the VBP unit} 2080 288 0 0 0.2 0.2 {}
T {200 k with CFP, quiets VBP at} 2360 -112 0 0 0.2 0.2 {}
T {the follower sources and bleeds} 2360 -90 0 0 0.2 0.2 {}
T {5 pF to VDD,} 2720 -12 0 0 0.2 0.2 {}
T {the PMOS source reference} 2720 10 0 0 0.2 0.2 {}
T {V/R LEG} 2900 -780 0 0 0.3 0.3 {}
T {quarter of Iref} 3080 -572 0 0 0.2 0.2 {}
T {Vov near 0.2 V offsets Vt drift} 3080 288 0 0 0.2 0.2 {}
T {wire estimate} 3015 153 0 0 0.2 0.2 {}
T {OTA tail, quarter of Iref} 3730 288 0 0 0.2 0.2 {}
T {lvt pair keeps TL above 0.15 V} 3360 110 0 0 0.2 0.2 {}
T {wire estimate} 3655 133 0 0 0.2 0.2 {}
T {OTA load} 3920 -572 0 0 0.2 0.2 {}
T {wire estimate} 3435 -347 0 0 0.2 0.2 {}
T {wire estimate} 3655 -347 0 0 0.2 0.2 {}
T {carries VR/R2} 4280 -572 0 0 0.2 0.2 {}
T {Miller, phase margin} 3800 -262 0 0 0.2 0.2 {}
T {56 deg or more} 3800 -240 0 0 0.2 0.2 {}
T {about 20 uA at tt} 4230 188 0 0 0.2 0.2 {}
T {wire estimate} 4235 3 0 0 0.2 0.2 {}
T {twice M17 into the VBR unit} 4680 -572 0 0 0.2 0.2 {}
T {VBR unit diode, W/L 8 keeps the} 4680 288 0 0 0.2 0.2 {}
T {LO tails saturated hot at 1.62 V} 4680 310 0 0 0.2 0.2 {}
T {with R1 and the ratio of 8} 180 310 0 0 0.2 0.2 {}
T {M2 near moderate inversion, so Iref} 580 10 0 0 0.2 0.2 {}
T {spreads less over corners} 580 32 0 0 0.2 0.2 {}
T {standard Vt, off at 1.98 V ff hot} -110 -168 0 0 0.2 0.2 {}
