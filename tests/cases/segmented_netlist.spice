* cells with resistors split into segments, net names as the extraction of the drawn cells writes them
.subckt bias VDD GNDL VBN VBP
XRFN VBN VBND GNDL sky130_fd_pr__res_high_po w=0.35 l=200 mult=1 m=1
.ends
.subckt infollow VDD GNDL PSEL PREF VBP RFP RFN
X37 RFP gatep GNDL VDD sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X46 gatep PSEL sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X34 net_n25_6_n2_335 gatep GNDL sky130_fd_pr__res_high_po_0p35 l=15
X21 net_n25_6_n2_335 net_n26_43_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X54 net_n27_26_n2_335 net_n26_43_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X39 net_n27_26_n2_335 net_n28_09_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X33 net_n28_92_n2_335 net_n28_09_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X60 net_n28_92_n2_335 net_n29_75_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X59 net_n30_58_n2_335 net_n29_75_n19_335 GNDL sky130_fd_pr__res_high_po_0p35 l=15
X38 net_n30_58_n2_335 GNDL GNDL sky130_fd_pr__res_high_po_0p35 l=15
Cw15 GNDL net_n25_6_n2_335 4.2683e-16
Cw16 GNDL net_n26_43_n19_335 3.1582e-16
Cw36 PSEL net_n26_43_n19_335 7.22e-18
Cw51 VBP gatep 3.862e-17
Cw59 VDD net_n25_6_n2_335 2.561e-17
.ends
.subckt mixer_core VDD GNDL RFP RFN LOP LON VBN VBP OUTP OUTN
X1 tail vbnf GNDL GNDL sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X34 VDD OUTP GNDL sky130_fd_pr__res_high_po_1p41 l=12
X84 net_109_705_38_82 VBN GNDL sky130_fd_pr__res_high_po_0p35 l=25
X42 net_109_705_38_82 net_108_225_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X5 net_106_745_38_82 net_108_225_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X95 net_106_745_38_82 net_105_265_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X85 net_103_785_38_82 net_105_265_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X16 net_103_785_38_82 net_102_305_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X6 net_100_825_38_82 net_102_305_11_82 GNDL sky130_fd_pr__res_high_po_0p35 l=25
X96 net_100_825_38_82 vbnf GNDL sky130_fd_pr__res_high_po_0p35 l=25
Cw9 GNDL net_100_825_38_82 9.016e-16
Cw11 GNDL net_102_305_11_82 8.4181e-16
Cw74 VBN net_108_225_11_82 8.669e-17
Cw91 net_100_825_38_82 net_103_785_38_82 8.669e-17
Cw97 net_102_305_11_82 tail 2.08e-18
Cw99 net_102_305_11_82 vbnf 1.3947e-16
.ends
.subckt out_driver VDD GNDL OUTP OUTN VBN IFOUT IFOUTN
XM1 VDD OUTP SOURCE GNDL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 mult=1 m=1
.ends
