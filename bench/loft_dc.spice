* loft_dc: probe stepped to a DC level against GNDL, LO 0 dBm at 140 MHz, LO feedthrough at IFOUT after the gate recovers

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 lo_emf=0.632

* PROBE STEP
* probe_dc comes from the caller. The LO buffer and IFOUT settle in about
* 35 ns, so the step waits 40 ns.
.param t_step=40n t_edge=1n
.csparam t_step={t_step}
vprobe probe_emf 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {probe_dc})

.save v(ifout) v(probe) v(gndl)

.control
set wr_singlescale
set wr_vecnames
* The gate recovers through 120 kohm and 2 pF in about 0.31 us at ss_cold,
* the slowest corner. The last IF window starts 1.3 us after the step, where
* the IFOUT residue is about 0.1 mV.
tran 20p 1540n 0 20p
* The step time goes into the waveform file, so the measurement never
* assumes it.
let step_s = 0*time + t_step
wrdata loft_dc.dat v(ifout) v(probe) v(gndl) step_s
.endc

.end
