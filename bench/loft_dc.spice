* loft_dc: probe idle at a DC level against GNDL, LO 0 dBm at 140 MHz, LO feedthrough at IFOUT

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 lo_emf=0.632

* probe_dc comes from the caller. The choke holds PROBE at that level, because
* the kit's DNW junction model on PROBE misbehaves numerically in ngspice (it
* takes a few hundred uA at 0.1 V) and would pull the node back through the
* 50 ohm alone. At 140 MHz the choke is 0.88 kohm, so the probe still sees
* close to the 50 ohm source.
vprobe probe_emf 0 {probe_dc}
vtap tap 0 {probe_dc}
ltap tap probe 1u

.save v(ifout) v(probe) v(gndl)

.control
set wr_singlescale
set wr_vecnames
* two IF windows to settle, one to measure
tran 20p 600n 0 20p
wrdata loft_dc.dat v(ifout) v(probe) v(gndl)
.endc

.end
