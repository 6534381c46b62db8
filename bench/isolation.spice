* isolation: PROBE0 selected, a 1 GHz tone first on PROBE0 and then on each deselected tap in turn, LO 0 dBm at 1.005 GHz

.include spice/submon.spice
.include bench/fixture.spice

* The tone on a deselected tap is 20 dB above the selected one's, so that its IF stands clear of the run's
* numerical floor while the tap stays far from forward biasing a junction,
* and the isolation is taken per volt at each tap.
.param flo=1.005e9 frf=1.000e9 lo_emf=0.632
.param probe_pk={sqrt(2)*10**(-40/20)}
vprobe probe_emf 0 sin(0 {probe_pk} {frf})

.save v(probe) v(ifout) v(tap1) v(tap2) v(tap3)

.control
set wr_singlescale
set wr_vecnames
* one IF window to settle, one to measure, at 10 ps for both runs
tran 10p 400n 0 10p
wrdata isolation_on.dat v(probe) v(ifout)
alterparam probe_pk=0
alterparam tap_pk=0.1414
destroy all
alterparam tap_on=1
reset
tran 10p 400n 0 10p
wrdata isolation_off1.dat v(tap1) v(tap2) v(tap3) v(ifout)
destroy all
alterparam tap_on=2
reset
tran 10p 400n 0 10p
wrdata isolation_off2.dat v(tap1) v(tap2) v(tap3) v(ifout)
destroy all
alterparam tap_on=3
reset
tran 10p 400n 0 10p
wrdata isolation_off3.dat v(tap1) v(tap2) v(tap3) v(ifout)
.endc

.end
