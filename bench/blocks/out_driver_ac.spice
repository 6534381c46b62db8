* out_driver operating point and ac response
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/out_driver.spice

* SUPPLY AND BIAS LINE
* The real bias sets VBN from a supply of its own, so idd counts the driver
* alone and the sink current follows the corner.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias gndl vbn vbp vbr bias
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}
rgndl gndl gndl_return 0.5
lgndl gndl_return 0 0.5n

* MIXER OUTPUTS
* Each output is a copy of the core's load: 3 kohm of res_high_po from VDD
* carrying 7.5 VBN units (half the tail less the bleed), with the IF
* capacitor and wiring as 3 pF. The AC drive sits at the top of the load,
* in antiphase on the two sides, and the zero-volt sources read the current
* into each port. The copies have their own supply, out of idd.
vdd_mix vdd_mix 0 {vdd}
vmixp outp_top vdd_mix dc 0 ac 1
xrmixp outp_top outp_load gndl sky130_fd_pr__res_high_po W=1.41 L=12
xsinkp outp_load vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0.00193 nrs=0.00193
cmixp outp_load gndl 3p
vinp outp_load outp 0
vmixn outn_top vdd_mix dc 0 ac 1 180
xrmixn outn_top outn_load gndl sky130_fd_pr__res_high_po W=1.41 L=12
xsinkn outn_load vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0.00193 nrs=0.00193
cmixn outn_load gndl 3p
vinn outn_load outn 0

xdut vdd gndl outp outn vbn ifout ifoutn out_driver

* TESTER LOAD
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

.control

* OPERATING POINT
op
let ifout_dc = v(ifout)
let idd = -1000 * i(vdd)
let vdsat_sink = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let swing_ok = ifout_dc - vdsat_sink
echo "ifout_dc_v = $&ifout_dc"
echo "idd_ma = $&idd"
echo "vdsat_sink_v = $&vdsat_sink"
echo "swing_ok_v = $&swing_ok"

* FREQUENCY RESPONSE AND INPUT CAPACITANCE
ac dec 50 100k 2g
let gain = db(v(ifout) / v(outp))
let cin_outp = 1e15 * imag(i(vinp) / v(outp)) / (2 * pi * frequency)
let cin_outn = 1e15 * imag(i(vinn) / v(outn)) / (2 * pi * frequency)
meas ac gain_ref find gain at=100k
meas ac gain_db find gain at=5meg
meas ac gain_140m_db find gain at=140meg
let level = gain_ref - 3
meas ac f3db_hz when gain = level fall=1
let f3db = f3db_hz / 1e6
echo "f3db_mhz = $&f3db"
meas ac cin_outp_ff find cin_outp at=5meg
meas ac cin_outn_ff find cin_outn at=5meg
.endc
.end
