* infollow gain: probe to RFP - RFN at 135 MHz on the mixer RF pair

* SUPPLY AND BIAS
* One VBP unit diode on poly stands in for the bias. It carries about 20 uA
* at tt and, like the constant-gm reference, less at ss_cold and more at ff_hot.
vdd vdd 0 {vdd}
xunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vsense vbp bias_r 0
xrbias bias_r 0 0 sky130_fd_pr__res_high_po W=0.35 L=51

* PROBE AND LOCAL GROUND
vprobe probe_emf 0 dc 0 ac 1
rprobe probe_emf probe 50
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n

xdut vdd gndl probe gndl vbp rfp rfn infollow

* MIXER RF PAIR
* Drains sit at VDD - 1 V, where the quad holds them in the chain. The tail
* is the core's 20 VBN units, mirrored from a unit diode on poly.
vdrain rf_drain 0 {vdd - 1.0}
xbn vbn vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xrbn vdd vbn gndl sky130_fd_pr__res_high_po W=0.35 L=60
xtail tail vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0
xrfp rf_drain rfp tail gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xrfn rf_drain rfn tail gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* WIRE LOADS BETWEEN BLOCKS
cw_rfp rfp gndl 30f
cw_rfn rfn gndl 30f

.control
op
let iref_ua = 1e6 * i(vsense)
let shift_v = v(rfp) - v(gndl)
let offset_mv = 1000 * (v(rfp) - v(rfn))
echo "iref_ua = $&iref_ua"
echo "shift_v = $&shift_v"
echo "offset_mv = $&offset_mv"

ac dec 20 10meg 3g
let gain = db((v(rfp) - v(rfn)) / v(probe))
meas ac gain_db find gain at=135meg
meas ac gain_1g_db find gain at=1g
.endc
.end
