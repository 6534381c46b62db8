v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=GNDL}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=VBR}
T {CONSTANT-GM CORE} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=NCORE}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {wide lvt mirror, Vdsat near 0.2 V, stays saturated hot at 1.62 V} 130 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M4 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 lab=PG}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l9 lab=NCORE}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l10 lab=NCORE}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l11 lab=GNDL}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l12 lab=GNDL}
T {core diode} 130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=NCORE}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=GNDL}
T {four units, ratio 4 against M1} 130 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=1.41 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l17 lab=VS}
C {devices/lab_pin.sym} 0 280 0 1 {name=l18 lab=GNDL}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 lab=GNDL}
T {Iref about 19 uA at tt} 130 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l21 lab=VBPD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l22 lab=NCORE}
C {devices/lab_pin.sym} 20 400 0 1 {name=l23 lab=GNDL}
T {start-up, cut off once VBPD falls} 130 390 0 0 0.2 0.2 {}
T {VBP LINE} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M6 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=PG}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l26 lab=GW}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l27 lab=VDD}
T {half of Iref} 730 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M7 L=4 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l28 lab=GW}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l29 lab=GW}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l30 lab=GNDL}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l31 lab=GNDL}
T {moderate inversion, Vdsat near 0.12 V} 730 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M8 L=4 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l32 lab=VBPD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=GW}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l34 lab=GNDL}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l35 lab=GNDL}
T {sinks Iref from the VBP unit} 730 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=M9 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 580 50 0 0 {name=l37 lab=VBPD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l38 lab=VBPD}
C {devices/lab_pin.sym} 620 50 0 1 {name=l39 lab=VDD}
T {VBP unit diode, W/L 8 for Vdsat near 0.26 V} 730 40 0 0 0.2 0.2 {}
T {V/R LEG} 1200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M10 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l41 lab=PG}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l42 lab=VR}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l43 lab=VDD}
T {quarter of Iref} 1330 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M11 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l44 lab=VR}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l45 lab=VR}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l46 lab=GNDL}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l47 lab=GNDL}
T {Vov near 0.2 V offsets Vt drift} 1330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M12 L=4 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l48 lab=TL}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l49 lab=GW}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l50 lab=GNDL}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l51 lab=GNDL}
T {OTA tail, quarter of Iref} 1330 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 50 0 0 {name=M13 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l52 lab=DRV}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l53 lab=VR}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l54 lab=TL}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l55 lab=GNDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M14 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l56 lab=MIR}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 lab=VRES}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l58 lab=TL}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l59 lab=GNDL}
T {lvt pair keeps TL above 0.15 V} 1330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M15 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l61 lab=MIR}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l62 lab=DRV}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -250 0 0 {name=M16 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l65 lab=MIR}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l66 lab=MIR}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l67 lab=VDD}
T {OTA load} 1930 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=M17 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l69 lab=DRV}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l70 lab=VRES}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l71 lab=VDD}
T {carries VR/R2} 1930 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 50 0 0 {name=M18 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l73 lab=DRV}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l74 lab=VBR}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l75 lab=VDD}
T {twice M17 into the VBR unit} 1930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R2 W=1.41 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l76 lab=VRES}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l77 lab=GNDL}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l78 lab=GNDL}
T {about 20 uA at tt} 1930 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 350 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l79 lab=DRV}
C {devices/lab_pin.sym} 1800 380 0 1 {name=l80 lab=VRES}
T {Miller, phase margin 58 deg or more} 1930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M19 L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l81 lab=VBR}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l82 lab=VBR}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l83 lab=GNDL}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l84 lab=GNDL}
T {VBR unit diode, W/L 8 keeps the LO tails saturated hot at 1.62 V} 1930 490 0 0 0.2 0.2 {}
T {WIRE LOADS} 2400 -520 0 0 0.3 0.3 {}
C {devices/capa.sym} 2400 -400 0 0 {name=Cw1 value=10f m=1}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l85 lab=PG}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l86 lab=GNDL}
C {devices/capa.sym} 2520 -400 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l87 lab=VS}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l88 lab=GNDL}
C {devices/capa.sym} 2640 -400 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} 2640 -430 0 1 {name=l89 lab=GW}
C {devices/lab_pin.sym} 2640 -370 0 1 {name=l90 lab=GNDL}
C {devices/capa.sym} 2760 -400 0 0 {name=Cw4 value=5f m=1}
C {devices/lab_pin.sym} 2760 -430 0 1 {name=l91 lab=VR}
C {devices/lab_pin.sym} 2760 -370 0 1 {name=l92 lab=GNDL}
C {devices/capa.sym} 2400 -250 0 0 {name=Cw5 value=5f m=1}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=l93 lab=TL}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l94 lab=GNDL}
C {devices/capa.sym} 2520 -250 0 0 {name=Cw6 value=10f m=1}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l95 lab=DRV}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l96 lab=GNDL}
C {devices/capa.sym} 2640 -250 0 0 {name=Cw7 value=5f m=1}
C {devices/lab_pin.sym} 2640 -280 0 1 {name=l97 lab=MIR}
C {devices/lab_pin.sym} 2640 -220 0 1 {name=l98 lab=GNDL}
C {devices/capa.sym} 2760 -250 0 0 {name=Cw8 value=10f m=1}
C {devices/lab_pin.sym} 2760 -280 0 1 {name=l99 lab=VRES}
C {devices/lab_pin.sym} 2760 -220 0 1 {name=l100 lab=GNDL}
T {VBN LINE} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=M20 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l202 lab=PG}
C {devices/lab_pin.sym} 20 730 0 1 {name=l203 lab=VBND}
C {devices/lab_pin.sym} 20 700 0 1 {name=l204 lab=VDD}
T {copy of M3, Iref into the VBN unit} 130 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M21 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l205 lab=VBND}
C {devices/lab_pin.sym} -20 850 0 0 {name=l206 lab=VBND}
C {devices/lab_pin.sym} 20 880 0 1 {name=l207 lab=GNDL}
C {devices/lab_pin.sym} 20 850 0 1 {name=l208 lab=GNDL}
T {VBN unit diode, W/L 20 for Vdsat near 0.09 V} 130 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2760 -100 0 0 {name=Cw9 value=5f m=1}
C {devices/lab_pin.sym} 2760 -130 0 1 {name=l209 lab=NCORE}
C {devices/lab_pin.sym} 2760 -70 0 1 {name=l210 lab=GNDL}
T {BIAS LINE FILTERS} 600 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 750 0 0 {name=RFN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 720 0 1 {name=l211 lab=VBND}
C {devices/lab_pin.sym} 600 780 0 1 {name=l212 lab=VBN}
C {devices/lab_pin.sym} 580 750 0 0 {name=l213 lab=GNDL}
T {200 k with CFN, 0.16 MHz, quiets VBN at every mirror} 730 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CFN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 1 {name=l214 lab=VBN}
C {devices/lab_pin.sym} 600 930 0 1 {name=l215 lab=GNDL}
T {5 pF} 730 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=RFP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l216 lab=VBPD}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l217 lab=VBP}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l218 lab=GNDL}
T {200 k with CFP, quiets VBP at the follower sources and bleeds} 1330 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CFP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l220 lab=VBP}
T {5 pF to VDD, the PMOS source reference} 1330 890 0 0 0.2 0.2 {}
