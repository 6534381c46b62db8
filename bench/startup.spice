* startup: bias reference current after a supply ramp over tramp, against a copy powered from the start

.include spice/submon.spice
.include bench/startup_copy.spice

* tramp comes from the row's conditions (10n, 10u, 1m); it has no default here.
* Both copies are compared over the last 5 us of 50 us of settling after the
* ramp. The slowest start seen (ss_cold, 10 ns ramp) is within 1% after 7 us.
.param tsettle=50u
.param tstop={tramp+tsettle}

* COPY A, WHOLE IP ON THE RAMP
* LO and probe sit at 0 V behind 50 ohm, so the ramp needs no fine time step.
vdda supplya 0 pwl(0 0 {tramp} {vdd})
xa supplya startup_copy

* COPY B, WHOLE IP POWERED FROM THE START
* The nodeset puts the operating point on the running state, so a bias that
* cannot start is never compared with a dead copy of itself.
vddb supplyb 0 {vdd}
xb supplyb startup_copy
.nodeset v(xb.xdut.xbias.ncore)=0.95 v(xb.xdut.xbias.pg)={vdd-0.9} v(xb.xdut.xbias.gw)=0.65

* SOURCE RESISTOR VALUE
* A copy of the core resistor held at 0.2 V gives its value at this corner.
vrcopy 0 rcopy -0.2
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po W=1.41 L=38

.save v(xa.xdut.xbias.vs) v(xb.xdut.xbias.vs) v(xa.gndl) v(xb.gndl) i(vrcopy)
.tran {tstop/2000} {tstop} 0 {tstop/1000}

.meas tran vs_a avg par('v(xa.xdut.xbias.vs) - v(xa.gndl)') from={tstop-tsettle/10} to={tstop}
.meas tran vs_b avg par('v(xb.xdut.xbias.vs) - v(xb.gndl)') from={tstop-tsettle/10} to={tstop}
.meas tran i_copy avg i(vrcopy) from={tstop-tsettle/10} to={tstop}
.meas tran iref_ratio param='vs_a/vs_b'
.meas tran ref_iref_ua param='vs_b*i_copy/0.2*1e6'

.end
