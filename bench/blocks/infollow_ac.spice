* infollow operating point and ac response
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/infollow.spice

* SUPPLY AND BIAS LINE
* The real bias sets VBP, so the follower current follows the corner.
vdd vdd 0 {vdd}
xbias vdd gndl vbn vbp vbr bias
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}

* PROBE AND LOCAL GROUND
vprobe probe_source 0 dc 0 ac 1
rprobe probe_source probe 50
rgndl gndl gndl_return 0.5
lgndl gndl_return 0 0.5n

xdut vdd gndl probe gndl vbp rfp rfn infollow

* MIXER RF PAIR AS LOAD
* Tail sources sit at RFx - 0.75 V, set after a first operating point. They
* are AC ground, so the full gate capacitance of the RF pair loads RFP and RFN.
vtailp tailp 0 0.3
vtailn tailn 0 0.3
vdrain rf_drain 0 0.8
xloadp rf_drain rfp tailp gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xloadn rf_drain rfn tailn gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
cwirep rfp gndl 30f
cwiren rfn gndl 30f
* wiring inside the drawn cell, from its extraction
cdrawnp rfp gndl 35f
cdrawnn rfn gndl 35f

.control
op
let tail_p = v(rfp) - 0.75
let tail_n = v(rfn) - 0.75
alter vtailp dc = tail_p
alter vtailn dc = tail_n

* OPERATING POINT
op
let shift = v(rfp)
let offset = 1000 * (v(rfp) - v(rfn))
let idd = -1000 * i(vdd)
let vsd_src = v(vdd) - v(rfp)
let vdsat_src = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "shift_v = $&shift"
echo "offset_mv = $&offset"
echo "idd_ma = $&idd"
echo "vsd_src_v = $&vsd_src"
echo "vdsat_src_v = $&vdsat_src"

* FREQUENCY RESPONSE
ac dec 50 10meg 20g
let gain = db(v(rfp) / v(probe))
meas ac gain_ref find gain at=10meg
meas ac gain_db find gain at=135meg
meas ac gain_1g_db find gain at=1g
let level = gain_ref - 3
meas ac f3db_hz when gain = level fall=1
let f3db = f3db_hz / 1e9
echo "f3db_ghz = $&f3db"
.endc
.end
