* model run: mixer core with the driver, rest level, IF pole, driver gain, LO path
.include @HEADER@
.include @NETLIST@

* BLOCKS, JUNCTIONS AND WIRE LOADS
xbias vdd gndl vbn vbp vbr bias
xmix vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core
xout vdd gndl outp outn vbn ifout ifoutn out_driver
xdpw gndl vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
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
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* RF AND LO DRIVE
* The differential RF and LO voltages are the sweep sources vd and vlo, split
* about the common levels that the follower and buffer runs found.
vd vd 0 dc 0 ac 0
vrfcm rfcm 0 @RF_CM@
erfp rfp rfcm vd 0 0.5
erfn rfn rfcm vd 0 -0.5
vlo vlo 0 dc 0 ac 0
vlocm locm vdd @LO_MEAN_OFFSET@
elop lop_held locm vlo 0 0.5
elon lon_held locm vlo 0 -0.5
xrlop lop_held lop gndl sky130_fd_pr__res_high_po W=2.85 L=2.87
xrlon lon_held lon gndl sky130_fd_pr__res_high_po W=2.85 L=2.87

.control
set wr_singlescale
set wr_vecnames

* REST LEVEL, LOP HIGH
alter vlo dc = @LO_SWING@
op
let outp_rest = v(outp)
let vbn_rest = v(vbn) - v(gndl)
let vbp_drop = v(vdd) - v(vbp)
echo "outp_rest = $&outp_rest"
echo "vbn_rest = $&vbn_rest"
echo "vbp_drop = $&vbp_drop"

* RF TO OUTPUT, LOP HIGH
alter vlo dc = @LO_SWING@
alter vd acmag = 1
ac dec 20 10k 2g
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let ifout_re = real(v(ifout))
let ifout_im = imag(v(ifout))
wrdata mixer_ac.dat outp_re outp_im ifout_re ifout_im

* LO TO OUTPUT AT THE CROSSING
alter vlo dc = 0
alter vlo acmag = 1
alter vd acmag = 0
ac lin 1 @F_LO@ @F_LO@
let lo_gate_re = real(v(lop) - v(lon))
let lo_gate_im = imag(v(lop) - v(lon))
let lo_ifout_re = real(v(ifout))
let lo_ifout_im = imag(v(ifout))
wrdata mixer_lo.dat lo_gate_re lo_gate_im lo_ifout_re lo_ifout_im
.endc
.end
