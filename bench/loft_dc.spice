* loft_dc: probe idle at a DC level against GNDL, LO 0 dBm at 140 MHz, LO feedthrough at IFOUT

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 lo_emf=0.632

* probe_dc comes from the caller
vprobe probe_emf 0 {probe_dc}

.save v(ifout) v(probe) v(gndl)

.control
set wr_singlescale
set wr_vecnames
* two IF windows to settle, one to measure
tran 20p 600n 0 20p
wrdata loft_dc.dat v(ifout) v(probe) v(gndl)
.endc

.end
