* model run: follower pair and RF pair offsets, one mismatch sample
.include @SAMPLE_HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/bench/switch_lines.spice

* BLOCKS AND JUNCTIONS
* The bias is held at its nominal levels. Its mismatch moves both sides of
* the pairs alike, and the bias loop alone needs gmin stepping at every
* point of a sweep, which made a sample take 10 s instead of 0.7 s.
vbn vbn gndl @VBN_REST@
vbp vdd vbp @VBP_DROP@
xmux probe tap1 tap2 tap3 psel pref gndl ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref
+ probe_mux
xin vdd gndl psel pref vbp follower_p follower_n infollow
xmix vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core
xout vdd gndl outp outn vbn ifout ifoutn out_driver
xdpw gndl vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
cw_psel psel gndl 10f
cw_pref pref gndl 10f

* FIXTURE
vdd vdd 0 {vdd}
rgndl gndl 0 0.5
rprobe probe gndl 50
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* RF GATES ON THE FOLLOWERS
* vd adds a differential step on top of the followers' own outputs.
vd vd 0 dc 0
erfp rfp follower_p vd 0 0.5
erfn rfn follower_n vd 0 -0.5

* OUTPUTS HELD
vo vo 0 dc 0
vrest rest gndl @OUT_REST@
efixp outp_drive rest vo 0 1
efixn outn rest vo 0 -1
vfixp outp outp_drive 0

* LO DRIVE
vlo vlo 0 dc @LO_SWING@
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

* CURRENT INTO OUTP AT EITHER LO PEAK
op
let follower_offset = v(follower_p) - v(follower_n)
let iout = -i(vfixp)
echo "follower_offset = $&follower_offset"
echo "iout_high = $&iout"
alter vlo dc = -@LO_SWING@
op
let iout = -i(vfixp)
echo "iout_low = $&iout"

* THE SAME WITH AN RF STEP
alter vd dc = @RF_STEP@
op
let iout = -i(vfixp)
echo "iout_low_step = $&iout"
alter vlo dc = @LO_SWING@
op
let iout = -i(vfixp)
echo "iout_high_step = $&iout"

* LO SWEPT, RF STEP REMOVED
alter vd dc = 0
dc vlo -0.6 0.6 0.04
let iout = -i(vfixp)
wrdata offsets.@SAMPLE@.dat v(vlo) iout
.endc
.end
