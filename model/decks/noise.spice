* model run: output noise with the LO quad held in each state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/bench/switch_lines.spice

* BLOCKS, JUNCTIONS AND WIRE LOADS
* The LO buffer is left out, because held levels behind its output resistance
* stand in for its outputs.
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

* REFERENCE CURRENT NOISE ON OUTP
* Its white 4kT/R current sees the same OUTP impedance as the quad's current,
* so dividing by it leaves the shape of a source's current noise at OUTP.
rref outp gndl 1g

* HELD LO LEVELS
* Each gate is driven through a copy of the buffer's output-stage load
* (RL5A, RL5B), its output resistance on the side whose output device is off.
vlop vdd lop_held 0
xrlop lop_held lop gndl sky130_fd_pr__res_high_po W=2.85 L=2.87
vlon vdd lon_held 0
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

* HELD STATES
* One block a state (a: LOP high, b: LON high, m: both at the mean level),
* written by the model bench: the 5 MHz band and a wide sweep at IFOUT, then
* single points at OUTP for the shape of the folded noise.
@NOISE_RUNS@
.endc
.end
