* model run: mixer core and driver with the RF stepped up every IF period
.include @HEADER@
.include @NETLIST@

* BLOCKS, JUNCTIONS AND WIRE LOADS
xbias vdd gndl vbn vbp vbr bias
xmix vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core
xlo vdd gndl lognd lo vbr lop lon lo_buffer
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
cw_lo lo lognd 30f
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}

* FIXTURE
vdd vdd 0 {vdd}
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n
rlognd lognd lognd_wire 0.5
llognd lognd_wire 0 0.5n
vlo lo_emf 0 sin(0 0.632 @F_LO@)
rlo lo_emf lo 50
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* RF STEPS
* The differential RF at the pair gates rises by step_db after every hold of
* a whole number of RF periods, where the RF sine crosses zero, about the
* follower level.
.param hold=@HOLD@ first_peak=@FIRST_PEAK@ step_db=@STEP_DB@
brfp rfp 0 v={@RF_CM@ + 0.5 * first_peak * 10**(step_db * floor(time / hold) / 20) * sin(2 * pi * @F_RF@ * time)}
brfn rfn 0 v={@RF_CM@ - 0.5 * first_peak * 10**(step_db * floor(time / hold) / 20) * sin(2 * pi * @F_RF@ * time)}

.save v(rfp) v(rfn) v(outp) v(ifout)

.control
set wr_singlescale
set wr_vecnames
tran 20p @STOP@ 0 20p
let rf = v(rfp) - v(rfn)
wrdata steps.dat rf v(outp) v(ifout)
.endc
.end
