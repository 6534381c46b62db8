* whole-IP operating point at the LO crossing: headroom of every stacked device
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/infollow.spice
.include ../../build/xschem/mixer_core.spice
.include ../../build/xschem/lo_buffer.spice
.include ../../build/xschem/out_driver.spice
.include ../../build/xschem/probe_mux.spice
.include std_cells.spice
.include ../../bench/switch_lines.spice
.include ../../spice/submon.spice

* FIXTURE
* LO and probe idle behind 50 ohm, so LOP and LON sit at the crossing level,
* where the RF drain has the least room.
vdd vdd 0 {vdd}
rgndl gndl 0 0.5
rlognd lognd 0 0.5
rlo lo lognd 50
rprobe probe 0 50
rtap1 tap1 0 50
rtap2 tap2 0 50
rtap3 tap3 0 50
xlines vdd 0 ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap=0 level={vdd}
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k
xdut vdd gndl lognd probe tap1 tap2 tap3 0 lo ifout ifoutn
+ ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref submon

* SOURCE RESISTOR VALUE
vrcopy 0 rcopy -0.2
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po W=1.41 L=38

.nodeset v(xdut.xbias.ncore)=0.95 v(xdut.xbias.pg)={vdd-0.9}

.control
op
let iref_ua = (v(xdut.xbias.vs) - v(gndl)) * i(vrcopy) / 0.2 * 1e6
let idd_ma = -1000 * i(vdd)

* follower current source
let src_vsd_v = v(vdd) - v(xdut.rfp)
let src_vdsat_v = @m.xdut.xin.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let follower_shift_v = v(xdut.rfp) - v(gndl)

* mixer tail, RF pair, quad
let tail_vds_v = v(xdut.xmix.tail) - v(gndl)
let tail_vdsat_v = @m.xdut.xmix.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let rf_vds_v = v(xdut.xmix.xp) - v(xdut.xmix.tail)
let rf_vdsat_v = @m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let quad_vds_v = v(xdut.outp) - v(xdut.xmix.xp)
let quad_vdsat_v = @m.xdut.xmix.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load_drop_v = v(vdd) - v(xdut.outp)

* gate levels and thresholds of the stack
let follower_vth_v = abs(@m.xdut.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[vth])
let rf_vgs_v = v(xdut.rfp) - v(xdut.xmix.tail)
let rf_vth_v = @m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let lo_cross_v = v(xdut.lop) - v(gndl)
let quad_vgs_v = v(xdut.lop) - v(xdut.xmix.xp)
let quad_vth_v = @m.xdut.xmix.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]

* bleed source
let bleed_vsd_v = v(vdd) - v(xdut.xmix.xp)
let bleed_vdsat_v = @m.xdut.xmix.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* LO buffer tails
let lo_tail1_vds_v = v(xdut.xlo.tail1) - v(gndl)
let lo_tail1_vdsat_v = @m.xdut.xlo.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let lo_tail5_vds_v = v(xdut.xlo.tail5) - v(gndl)
let lo_tail5_vdsat_v = @m.xdut.xlo.xmt5.msky130_fd_pr__nfet_01v8[vdsat]

* output driver sink
let sink_vds_v = v(xdut.xout.source) - v(gndl)
let sink_vdsat_v = @m.xdut.xout.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let ifout_v = v(ifout)
let ifoutn_v = v(ifoutn)

* bias core
let core_vds_v = v(xdut.xbias.pg) - v(xdut.xbias.vs)
let core_vdsat_v = @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_vsd_v = v(vdd) - v(xdut.xbias.ncore)
let mirror_vdsat_v = @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* bias line legs
let vbn_leg_vsd_v = v(vdd) - v(xdut.vbn)
let vbn_leg_vdsat_v = @m.xdut.xbias.xm20.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vbp_sink_vds_v = v(xdut.vbp) - v(gndl)
let vbp_sink_vdsat_v = @m.xdut.xbias.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let vbr_leg_vsd_v = v(vdd) - v(xdut.vbr)
let vbr_leg_vdsat_v = @m.xdut.xbias.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat]

echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"
echo "follower_shift_v = $&follower_shift_v"
echo "src_vsd_v = $&src_vsd_v"
echo "src_vdsat_v = $&src_vdsat_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "rf_vds_v = $&rf_vds_v"
echo "rf_vdsat_v = $&rf_vdsat_v"
echo "quad_vds_v = $&quad_vds_v"
echo "quad_vdsat_v = $&quad_vdsat_v"
echo "load_drop_v = $&load_drop_v"
echo "follower_vth_v = $&follower_vth_v"
echo "rf_vgs_v = $&rf_vgs_v"
echo "rf_vth_v = $&rf_vth_v"
echo "lo_cross_v = $&lo_cross_v"
echo "quad_vgs_v = $&quad_vgs_v"
echo "quad_vth_v = $&quad_vth_v"
echo "bleed_vsd_v = $&bleed_vsd_v"
echo "bleed_vdsat_v = $&bleed_vdsat_v"
echo "lo_tail1_vds_v = $&lo_tail1_vds_v"
echo "lo_tail1_vdsat_v = $&lo_tail1_vdsat_v"
echo "lo_tail5_vds_v = $&lo_tail5_vds_v"
echo "lo_tail5_vdsat_v = $&lo_tail5_vdsat_v"
echo "sink_vds_v = $&sink_vds_v"
echo "sink_vdsat_v = $&sink_vdsat_v"
echo "ifout_v = $&ifout_v"
echo "ifoutn_v = $&ifoutn_v"
echo "core_vds_v = $&core_vds_v"
echo "core_vdsat_v = $&core_vdsat_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "mirror_vdsat_v = $&mirror_vdsat_v"
echo "vbn_leg_vsd_v = $&vbn_leg_vsd_v"
echo "vbn_leg_vdsat_v = $&vbn_leg_vdsat_v"
echo "vbp_sink_vds_v = $&vbp_sink_vds_v"
echo "vbp_sink_vdsat_v = $&vbp_sink_vdsat_v"
echo "vbr_leg_vsd_v = $&vbr_leg_vsd_v"
echo "vbr_leg_vdsat_v = $&vbr_leg_vdsat_v"
.endc
.end
