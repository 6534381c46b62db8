* ripple: 10 mV at 5 MHz on the bench supply, probe idle, LO 0 dBm at 140 MHz, ripple at IFOUT and IFOUTN

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 lo_emf=0.632
.param r_tie=1e12

vprobe probe_emf 0 0

* IFOUTN TIE
* Open in the ripple runs; the last run ties IFOUTN to the bench ground.
rtie ifoutn 0 {r_tie}

.save v(vdd) v(ifout) v(ifoutn) i(vdd)

.control
set wr_singlescale
set wr_vecnames

* MATCHED LOADS
* two IF windows to settle, one to measure
alterparam ripple_pk=0.01
reset
tran 20p 600n 0 20p
wrdata ripple_matched.dat v(vdd) v(ifout) v(ifoutn)
destroy all

* IFOUTN INTO 11 PF
alterparam cload_n=11p
reset
tran 20p 600n 0 20p
wrdata ripple_loads.dat v(vdd) v(ifout) v(ifoutn)
destroy all

* IFOUTN TIED TO 0 V, NO RIPPLE
alterparam ripple_pk=0
alterparam cload_n=10p
alterparam r_tie=1m
reset
tran 20p 300n 0 20p
let idd = -i(vdd)
wrdata ripple_tied.dat idd
.endc

.end
