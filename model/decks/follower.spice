* model run: follower pair gain, pole and DC transfer into the mixer gates
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/bench/switch_lines.spice

* BLOCKS, JUNCTIONS AND WIRE LOADS
xbias vdd gndl vbn vbp vbr bias
xmux probe tap1 tap2 tap3 psel pref gndl ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref
+ probe_mux
xin vdd gndl psel pref vbp rfp rfn infollow
xmix vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core
xout vdd gndl outp outn vbn ifout ifoutn out_driver
xdpw gndl vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
cw_psel psel gndl 10f
cw_pref pref gndl 10f
cw_rfp rfp gndl 30f
cw_rfn rfn gndl 30f
cw_lop lop gndl 25f
cw_lon lon gndl 25f
cw_outp outp gndl 15f
cw_outn outn gndl 15f
cw_vbn vbn gndl 100f
cw_vbp vbp vdd 100f
cw_vbr vbr gndl 100f
cw_ifout ifout gndl 20f
cw_ifoutn ifoutn gndl 20f
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}

* FIXTURE
vdd vdd 0 {vdd}
rgndl gndl 0 0.5
vprobe probe_emf 0 dc 0 ac 1
rprobe probe_emf probe 50
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* GATE DRIVE FOR THE DC SWEEP
* The coupling capacitor blocks the probe's DC, so the static transfer is
* taken by forcing the probe follower's gate. The resistor is open for the
* operating point and the AC run and 1 mohm for the sweep.
vgate gate_drive 0 dc 0
rgate gate_drive xin.gatep 1e12

* LO HELD AT THE CROSSING
* Both gates sit at the buffer's mean level behind its output resistance, as
* they do half way through each LO edge.
vlop vdd lop_held @LO_MEAN_DROP@
xrlop lop_held lop gndl sky130_fd_pr__res_high_po W=2.85 L=2.87
vlon vdd lon_held @LO_MEAN_DROP@
xrlon lon_held lon gndl sky130_fd_pr__res_high_po W=2.85 L=2.87


* PROBE MUX LINES
* PROBE0 is selected, the other taps sit on 50 ohm, and kit buffers on the
* supply drive the gate lines.
xlines vdd 0 ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap=0 level={vdd}
rtap1 tap1 0 50
rtap2 tap2 0 50
rtap3 tap3 0 50

.control
set wr_singlescale
set wr_vecnames

op
let rf_cm = (v(rfp) + v(rfn)) / 2
let rf_diff = v(rfp) - v(rfn)
echo "rf_cm = $&rf_cm"
echo "rf_diff = $&rf_diff"

ac dec 20 1meg 3g
let gain = (v(rfp) - v(rfn)) / v(probe)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata follower_ac.dat gain_re gain_im

alter rgate = 1e-3
dc vgate -0.3 0.3 0.02
let gate = v(xin.gatep) - v(gndl)
let rf = v(rfp) - v(rfn)
wrdata follower_dc.dat gate rf
.endc
.end
