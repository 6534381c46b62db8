* model run: output noise with the LO quad held in each state
.include @HEADER@
.include @NETLIST@

* BLOCKS, JUNCTIONS AND WIRE LOADS
* The LO buffer is left out, because held levels behind its output resistance
* stand in for its outputs.
xbias vdd gndl vbn vbp vbr bias
xin vdd gndl probe gndl vbp rfp rfn infollow
xmix vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core
xout vdd gndl outp outn vbn ifout ifoutn out_driver
xdpw gndl vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
cdps probe vdd {sw_dnw_sub_cj*2.573e-8}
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
