* out_driver operating point and ac response
.include corner.spice
.include ../../build/xschem/out_driver.spice

* SUPPLY AND BIAS LINE
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
iref vdd_bias vbn 20u
xbias vbn vbn gndl gndl sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
rgndl gndl gndl_return 0.5
lgndl gndl_return 0 0.5n

* MIXER OUTPUTS
* Each output is 2.5 kohm and 3 pF at VDD - 0.3 V, driven in antiphase. The
* zero-volt sources read the current into each port.
vmixp outp_source 0 dc {vdd-0.3} ac 1
rmixp outp_source outp_load 2.5k
cmixp outp_load gndl 3p
vinp outp_load outp 0
vmixn outn_source 0 dc {vdd-0.3} ac 1 180
rmixn outn_source outn_load 2.5k
cmixn outn_load gndl 3p
vinn outn_load outn 0

xdut vdd gndl outp outn vbn ifout out_driver

* TESTER LOAD
cload ifout 0 10p
rload ifout 0 100k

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
