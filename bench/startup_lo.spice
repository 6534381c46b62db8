* startup_lo: bias reference current after a supply ramp over tramp with the LO running, against the same copy powered from the start

.include spice/submon.spice
.include bench/startup_copy.spice

* tramp comes from the row's conditions (10n, 10u); it has no default here.
* Every step must follow the LO at 140 MHz, so one copy of the IP is run
* twice: first powered from the start for 0.5 us, then on the ramp with 4 us
* of settling after it. Each run is judged over its last 14 LO periods.
.param lo_emf=0.632 flo=140e6
.param supply_start=0
.param tsettle=4u
.csparam tstop_ramp={tramp+tsettle}
.csparam supply_level={vdd}

vsupply supply 0 pwl(0 {supply_start} {tramp} {vdd})
xdut supply startup_copy lo_pk={lo_emf} flo={flo}

* The nodeset puts the first run on the running state, so a bias that cannot
* start is never compared with a dead copy of itself. The ramp run starts
* from 0 V, where the zero state is the only one.
.nodeset v(xdut.xdut.xbias.ncore)=0.95 v(xdut.xdut.xbias.pg)={vdd-0.9} v(xdut.xdut.xbias.gw)=0.65

* SOURCE RESISTOR VALUE
* A copy of the core resistor held at 0.2 V gives its value at this corner,
* so the running copy's reference current is bounded like the start-up
* bench's.
vrcopy 0 rcopy -0.2
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po W=1.41 L=38

.save v(xdut.xdut.xbias.vs) v(xdut.gndl) i(vrcopy)

.control
* POWERED FROM THE START
alterparam supply_start = $&supply_level
reset
let tstop = 0.5e-6
let tfrom = tstop - 14/140e6
let tmax = 1/(40*140e6)
tran 100p $&tstop 0 $&tmax
let vs_b = -1e30
let vs = v(xdut.xdut.xbias.vs) - v(xdut.gndl)
meas tran vs_b avg vs from=$&tfrom to=$&tstop
let i_copy = -1e30
meas tran i_copy avg i(vrcopy) from=$&tfrom to=$&tstop
set vs_running = $&vs_b
set i_copy = $&i_copy
destroy all

* ON THE RAMP
alterparam supply_start = 0
reset
let tstop = tstop_ramp
let tfrom = tstop - 14/140e6
tran 100p $&tstop 0 $&tmax
let vs_a = -1e30
let vs = v(xdut.xdut.xbias.vs) - v(xdut.gndl)
meas tran vs_a avg vs from=$&tfrom to=$&tstop

let vs_running = $vs_running
if vs_running < -1e29
  echo "startup_lo: running copy not measured"
  quit 1
end
if vs_a < -1e29
  echo "startup_lo: ramp copy not measured"
  quit 1
end
let i_copy = $i_copy
if i_copy < -1e29
  echo "startup_lo: resistor copy not measured"
  quit 1
end
let iref_ratio = vs_a/vs_running
let ref_iref_ua = vs_running*i_copy/0.2*1e6
echo "vs_running = $&vs_running"
echo "ref_iref_ua = $&ref_iref_ua"
echo "vs_ramp = $&vs_a"
echo "iref_ratio = $&iref_ratio"
.endc

.end
