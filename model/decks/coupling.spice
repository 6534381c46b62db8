* model run: GNDL, VDD and output currents to IFOUT at the LO, LO held at either peak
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
* VDD and GNDL are driven from the bench ground, so an AC source on either
* stands for the bounce of its wire. The probe sits at the bench ground
* behind 50 ohm, and GNDL bounce drives the follower pair differentially.
vdd vdd 0 dc {vdd} ac 0
vgndl gndl 0 dc 0 ac 0
rprobe probe 0 50
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* COMMUTATED CURRENT
* A DC imbalance of the RF pair leaves the quad as +dI s(t) into OUTP and
* -dI s(t) into OUTN.
iinjp gndl outp dc 0 ac 0
iinjn gndl outn dc 0 ac 0

* LO HELD AT EITHER PEAK
vlo vlo 0 dc 0
vlocm locm vdd @LO_MEAN_OFFSET@
elop lop_held locm vlo 0 0.5
elon lon_held locm vlo 0 -0.5
xrlop lop_held lop gndl sky130_fd_pr__res_high_po W=2.85 L=2.87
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

* GNDL TO IFOUT
alter vgndl acmag = 1
alter vlo dc = @LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_ground_a.dat h_re h_im
alter vlo dc = -@LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_ground_b.dat h_re h_im

* VDD TO IFOUT
alter vgndl acmag = 0
alter vdd acmag = 1
alter vlo dc = @LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_supply_a.dat h_re h_im
alter vlo dc = -@LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_supply_b.dat h_re h_im

* OUTPUT CURRENT TO IFOUT
alter vdd acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = -1
alter vlo dc = @LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_outputs_a.dat h_re h_im
alter vlo dc = -@LO_SWING@
ac lin 1 @F_LO@ @F_LO@
let h_re = real(v(ifout))
let h_im = imag(v(ifout))
wrdata coupling_outputs_b.dat h_re h_im
.endc
.end
