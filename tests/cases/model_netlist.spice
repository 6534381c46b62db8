* cells for the model's noise labels: a follower, tail fingers, a load, a filter segment, a driver
.subckt infollow VDD GNDL PSEL PREF VBP RFP RFN
XM1 GNDL GATEP RFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=14 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
.subckt mixer_core VDD GNDL RFP RFN LOP LON VBN VBP OUTP OUTN
X3 tail vbnf GNDL GNDL sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X4 GNDL vbnf tail GNDL sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X5 VDD OUTP GNDL sky130_fd_pr__res_high_po_1p41 l=12
X6 net_1 vbnf GNDL sky130_fd_pr__res_high_po_0p35 l=25
.ends
.subckt out_driver VDD GNDL OUTP OUTN VBN IFOUT IFOUTN
XM1 VDD OUTP SOURCE GNDL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 mult=1 m=1
.ends
