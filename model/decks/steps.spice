* model run: follower pair, mixer core and driver with the probe stepped up from 50 ohm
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
xlo vdd gndl lognd lo vbr lop lon lo_buffer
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

* PROBE STEPS
* The probe EMF behind 50 ohm holds first_dbv for the first level and then
* rises by step_db from jump_dbv on. Every level lasts a whole number of RF
* periods, so each step falls where the sine crosses zero.
.param hold=@HOLD@ first_dbv=@FIRST_DBV@ jump_dbv=@JUMP_DBV@ step_db=@STEP_DB@
.func level_dbv(t) {t < hold ? first_dbv : jump_dbv + step_db * (floor(t / hold) - 1)}
bprobe probe_emf 0 v={sqrt(2) * 10**(level_dbv(time) / 20) * sin(2 * pi * @F_RF@ * time)}
rprobe probe_emf probe 50


* PROBE MUX LINES
* PROBE0 is selected, the other taps sit on 50 ohm, and kit buffers on the
* supply drive the gate lines.
xlines vdd 0 ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap=0 level={vdd}
rtap1 tap1 0 50
rtap2 tap2 0 50
rtap3 tap3 0 50

.save v(probe) v(rfp) v(rfn) v(ifout)

.control
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @STOP@ 0 @TSTEP@
let rf = v(rfp) - v(rfn)
wrdata steps.dat v(probe) rf v(ifout)
.endc
.end
