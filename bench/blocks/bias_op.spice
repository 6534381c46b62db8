* bias block operating point and idle figures
.include corner.spice
.include ../../build/xschem/bias.spice

* LOADS OF THE BIAS LINES
* As at the top level: mixer tail and bleeds behind the core's own 200 kohm,
* 5 pF filters, driver sink and follower sources on the lines, 37 VBR units in
* the LO buffer.
.subckt bias_loads VDDL GNDL VBN VBP VBR
XLN1 VDDL VBN GNDL GNDL sky130_fd_pr__nfet_01v8 L=1 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145
XRFN VBN VBNF GNDL sky130_fd_pr__res_high_po W=0.35 L=200
XCFN VBNF GNDL sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XLN2 VDDL VBNF GNDL GNDL sky130_fd_pr__nfet_01v8 L=1 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0.000725 nrs=0.000725
XLP1 GNDL VBP VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=192 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5 nrd=0.00151 nrs=0.00151
XRFP VBP VBPF GNDL sky130_fd_pr__res_high_po W=0.35 L=200
XCFP VDDL VBPF sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XLP2 GNDL VBPF VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
XLR VDDL VBR GNDL GNDL sky130_fd_pr__nfet_01v8 L=1 W=296 nf=148 ad=42.92 as=43.21 pd=356.44 ps=358.85 nrd=0.00098 nrs=0.00098
CWN VBN GNDL 100f
CWP VBP GNDL 100f
CWR VBR GNDL 100f
.ends

* SUPPLIES
* The loads ramp with the bias on a source of their own, so that idd_ua is the bias alone.
VDD vsupply 0 dc {vdd} pwl(0 0 1u {vdd})
RDD vsupply vdd 1
VDDL vloads 0 dc {vdd} pwl(0 0 1u {vdd})
RDDL vloads vddl 1

XBIAS vdd 0 vbn vbp vbr bias
XLOADS vddl 0 vbn vbp vbr bias_loads

* VBR UNIT INTO THE TEST RESISTOR
* 11.25 kohm drops 450 mV at 40 uA at tt, like an LO buffer load on a VBR tail.
XTAIL vtail vbr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
XRLOAD vddl vtail 0 sky130_fd_pr__res_high_po W=1.41 L=47.64

* SOURCE RESISTOR VALUE
* A copy of R1 held at 0.2 V gives its value at this corner.
VRCOPY 0 rcopy -0.2
XRCOPY rcopy 0 0 sky130_fd_pr__res_high_po W=1.41 L=38

.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}

.control
op
echo "operating point"
print v(vdd) v(vbn) v(vbp) v(vbr) v(xbias.pg) v(xbias.vs) v(xbias.gw) v(xbias.vr) v(xbias.tl) v(xbias.drv) v(xbias.mir) v(xbias.vres)
print -i(vdd)

* idle figures from the end of a transient that starts with a 1 us supply ramp
save vdd vbn vbp vbr vtail vddl xbias.vs vrcopy#branch vdd#branch @m.xbias.xm5.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u 0 50n
let last = length(time) - 1
let iref_ua = v(xbias.vs)[last] * i(vrcopy)[last] / 0.2 * 1e6
let idd_ua = -i(vdd)[last] * 1e6
let ir_vbr_v = v(vddl)[last] - v(vtail)[last]
let istart_ua = @m.xbias.xm5.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let vbn = v(vbn)[last]
let vbp = v(vbp)[last]
let vbr = v(vbr)[last]
print iref_ua
print idd_ua
print vbn
print vbp
print vbr
print ir_vbr_v
print istart_ua

* IREF AGAINST SUPPLY
alter vdd dc = 1.62
alter vddl dc = 1.62
op
let iref_ua_1v62 = v(xbias.vs) * i(vrcopy) / 0.2 * 1e6
echo "iref_ua_1v62 = $&iref_ua_1v62"
set iref_1v62 = $&iref_ua_1v62
alter vdd dc = 1.8
alter vddl dc = 1.8
op
let iref_ua_1v80 = v(xbias.vs) * i(vrcopy) / 0.2 * 1e6
echo "iref_ua_1v80 = $&iref_ua_1v80"
set iref_1v80 = $&iref_ua_1v80
alter vdd dc = 1.98
alter vddl dc = 1.98
op
let iref_ua_1v98 = v(xbias.vs) * i(vrcopy) / 0.2 * 1e6
echo "iref_ua_1v98 = $&iref_ua_1v98"
set iref_1v98 = $&iref_ua_1v98
* each op opens a new plot, so the three currents are carried as variables
let iref_supply_pct = 100 * ($iref_1v98 - $iref_1v62) / $iref_1v80
echo "iref_supply_pct = $&iref_supply_pct"
.endc
.end
