v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {}
N -20 0 -60 0 {}
N 20 0 60 0 {}
N 20 30 20 100 {}
N 20 100 20 170 {}
N -20 200 -60 200 {}
N 20 200 60 200 {}
N 20 230 20 280 {}
N 20 100 160 100 {}
N 120 130 80 130 {}
N 160 130 200 130 {}
N 160 160 160 200 {}
N 820 -30 820 -80 {}
N 780 0 740 0 {}
N 820 0 860 0 {}
N 820 30 820 100 {}
N 820 100 820 170 {}
N 780 200 740 200 {}
N 820 200 860 200 {}
N 820 230 820 280 {}
N 820 100 960 100 {}
N 920 130 880 130 {}
N 960 130 1000 130 {}
N 960 160 960 200 {}
N 1320 -30 1320 -80 {}
N 1280 0 1240 0 {}
N 1320 0 1360 0 {}
N 1320 30 1320 100 {}
N 1320 100 1320 170 {}
N 1280 200 1240 200 {}
N 1320 200 1360 200 {}
N 1320 230 1320 280 {}
N 1320 100 1460 100 {}
N 1420 130 1380 130 {}
N 1460 130 1500 130 {}
N 1460 160 1460 200 {}
N 1820 -30 1820 -80 {}
N 1780 0 1740 0 {}
N 1820 0 1860 0 {}
N 1820 30 1820 100 {}
N 1820 100 1820 170 {}
N 1780 200 1740 200 {}
N 1820 200 1860 200 {}
N 1820 230 1820 280 {}
N 1820 100 1960 100 {}
N 1920 130 1880 130 {}
N 1960 130 2000 130 {}
N 1960 160 1960 200 {}
N 2320 -30 2320 -80 {}
N 2280 0 2240 0 {}
N 2320 0 2360 0 {}
N 2320 30 2320 100 {}
N 2320 100 2320 170 {}
N 2280 200 2240 200 {}
N 2320 200 2360 200 {}
N 2320 230 2320 280 {}
N 2320 100 2460 100 {}
N 2420 130 2380 130 {}
N 2460 130 2500 130 {}
N 2460 160 2460 200 {}
C {devices/iopin.sym} -300 -80 0 1 {name=p1 lab=PROBE0}
C {devices/iopin.sym} -300 -40 0 1 {name=p2 lab=PROBE1}
C {devices/iopin.sym} -300 0 0 1 {name=p3 lab=PROBE2}
C {devices/iopin.sym} -300 40 0 1 {name=p4 lab=PROBE3}
C {devices/iopin.sym} -300 80 0 1 {name=p5 lab=PSEL}
C {devices/iopin.sym} -300 120 0 1 {name=p6 lab=PREF}
C {devices/iopin.sym} -300 160 0 1 {name=p7 lab=GNDL}
C {devices/ipin.sym} -300 200 0 0 {name=p8 lab=SER0}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=SER1}
C {devices/ipin.sym} -300 280 0 0 {name=p10 lab=SER2}
C {devices/ipin.sym} -300 320 0 0 {name=p11 lab=SER3}
C {devices/ipin.sym} -300 360 0 0 {name=p12 lab=SH0}
C {devices/ipin.sym} -300 400 0 0 {name=p13 lab=SH1}
C {devices/ipin.sym} -300 440 0 0 {name=p14 lab=SH2}
C {devices/ipin.sym} -300 480 0 0 {name=p15 lab=SH3}
C {devices/ipin.sym} -300 520 0 0 {name=p16 lab=SERREF}
C {devices/ipin.sym} -300 560 0 0 {name=p17 lab=SHREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=PROBE0}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=SER0}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 2 1 {name=M2 L=0.15 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 200 0 0 {name=l4 sig_type=std_logic lab=SER0}
C {devices/lab_pin.sym} 60 200 0 1 {name=l5 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=PSEL}
C {devices/lab_wire.sym} 100 100 0 0 {name=w1 sig_type=std_logic lab=MID0}
C {sky130_fd_pr/nfet_01v8.sym} 140 130 0 0 {name=M3 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 0 {name=l7 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 200 130 0 1 {name=l8 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 160 200 0 1 {name=l9 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l10 sig_type=std_logic lab=PROBE1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l11 sig_type=std_logic lab=SER1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 2 1 {name=M5 L=0.15 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l13 sig_type=std_logic lab=SER1}
C {devices/lab_pin.sym} 860 200 0 1 {name=l14 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 820 280 0 1 {name=l15 sig_type=std_logic lab=PSEL}
C {devices/lab_wire.sym} 900 100 0 0 {name=w2 sig_type=std_logic lab=MID1}
C {sky130_fd_pr/nfet_01v8.sym} 940 130 0 0 {name=M6 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 130 0 0 {name=l16 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l17 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 960 200 0 1 {name=l18 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l19 sig_type=std_logic lab=PROBE2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=SER2}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l21 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 2 1 {name=M8 L=0.15 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l22 sig_type=std_logic lab=SER2}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l23 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l24 sig_type=std_logic lab=PSEL}
C {devices/lab_wire.sym} 1400 100 0 0 {name=w3 sig_type=std_logic lab=MID2}
C {sky130_fd_pr/nfet_01v8.sym} 1440 130 0 0 {name=M9 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l25 sig_type=std_logic lab=SH2}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l26 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l27 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M10 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l28 sig_type=std_logic lab=PROBE3}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l29 sig_type=std_logic lab=SER3}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l30 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 2 1 {name=M11 L=0.15 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l31 sig_type=std_logic lab=SER3}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l32 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l33 sig_type=std_logic lab=PSEL}
C {devices/lab_wire.sym} 1900 100 0 0 {name=w4 sig_type=std_logic lab=MID3}
C {sky130_fd_pr/nfet_01v8.sym} 1940 130 0 0 {name=M12 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l34 sig_type=std_logic lab=SH3}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l35 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l36 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M13 L=0.15 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l37 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l38 sig_type=std_logic lab=SERREF}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l39 sig_type=std_logic lab=GNDL}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 2 1 {name=M14 L=0.15 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l40 sig_type=std_logic lab=SERREF}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l41 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l42 sig_type=std_logic lab=PREF}
C {devices/lab_wire.sym} 2400 100 0 0 {name=w5 sig_type=std_logic lab=MIDREF}
C {sky130_fd_pr/nfet_01v8.sym} 2440 130 0 0 {name=M15 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 130 0 0 {name=l43 sig_type=std_logic lab=SHREF}
C {devices/lab_pin.sym} 2500 130 0 1 {name=l44 sig_type=std_logic lab=GNDL}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l45 sig_type=std_logic lab=GNDL}
T {outer series device, drain on the tap} 300 -55 0 0 0.2 0.2 {}
T {W=24 for 37 ohm at ss_cold (gate at 1.62 V)} 300 -30 0 0 0.2 0.2 {}
T {its width loads the tap and MID0, not PSEL} 300 -5 0 0 0.2 0.2 {}
T {shunt, on while the tap is deselected} 300 85 0 0 0.2 0.2 {}
T {W=2 keeps the load on MID0 small when selected} 300 110 0 0 0.2 0.2 {}
T {isolation moves under 1 dB from W=1 to W=4} 300 135 0 0 0.2 0.2 {}
T {inner series device, drain on PSEL} 300 175 0 0 0.2 0.2 {}
T {W=11 for 81 ohm at ss_cold, 118 ohm in all} 300 200 0 0 0.2 0.2 {}
T {narrow, since four of these drains sit on PSEL} 300 225 0 0 0.2 0.2 {}
T {bodies at GNDL, the p-well inside the DNW} 0 330 0 0 0.2 0.2 {}
T {copies of the PROBE0 switch} 800 -140 0 0 0.2 0.2 {}
T {copy of the tap switch, input on GNDL} 2600 -55 0 0 0.2 0.2 {}
T {held on by SERREF, shunt held off by SHREF} 2600 -30 0 0 0.2 0.2 {}
T {PREF looks back into the same switch as PSEL} 2600 -5 0 0 0.2 0.2 {}
T {the three off taps on PSEL have no copy here} 2600 20 0 0 0.2 0.2 {}
T {(1 degree between the two at 1 GHz)} 2600 45 0 0 0.2 0.2 {}
