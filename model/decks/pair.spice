* model run: RF pair and quad current into OUTP held at its rest level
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
cw_vbn vbn gndl 100f
cw_vbp vbp vdd 100f
cw_vbr vbr gndl 100f
cw_outp outp gndl 15f
cw_outn outn gndl 15f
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

* OUTPUTS HELD
* OUTP and OUTN sit at their rest level, moved apart by the IF swing vo, as
* the IF capacitors hold them at RF. The ammeter on OUTP reads the steered
* current.
vo vo 0 dc 0
vrest rest gndl @OUT_REST@
efixp outp_drive rest vo 0 1
efixn outn rest vo 0 -1
vfixp outp outp_drive 0

* RF AND LO DRIVE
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

* RF SWEPT AT EITHER LO PEAK
alter vlo dc = @LO_SWING@
dc vd -0.1 0.1 0.02
let iout = -i(vfixp)
wrdata pair_vd_a.dat v(vd) iout
alter vlo dc = -@LO_SWING@
dc vd -0.1 0.1 0.02
let iout = -i(vfixp)
wrdata pair_vd_b.dat v(vd) iout

* LO SWEPT WITH A SMALL RF STEP EITHER WAY
alter vd dc = @RF_STEP@
dc vlo -0.6 0.6 0.02
let iout = -i(vfixp)
wrdata pair_vlo_p.dat v(vlo) iout
alter vd dc = -@RF_STEP@
dc vlo -0.6 0.6 0.02
let iout = -i(vfixp)
wrdata pair_vlo_n.dat v(vlo) iout

* TRANSCONDUCTANCE AGAINST FREQUENCY, LOP HIGH
alter vd dc = 0
alter vlo dc = @LO_SWING@
alter vd acmag = 1
ac dec 20 1meg 2g
let gm_re = real(-i(vfixp))
let gm_im = imag(-i(vfixp))
wrdata pair_ac.dat gm_re gm_im

* OUTPUT ADMITTANCE AT THE IF ACROSS THE LO SWEEP
* One point a LO level, written by the model bench. The IF swing vo drives
* OUTP and OUTN apart, so the current into OUTP over vo is the admittance
* that one output sees, load resistor and IF capacitor included.
alter vd acmag = 0
alter vo acmag = 1
@ADMITTANCE_RUNS@
.endc
.end
