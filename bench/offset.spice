* offset: probe idle, LO 0 dBm at 140 MHz, DC levels of IFOUT and of the mixer outputs

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 lo_emf=0.632

vprobe probe_emf 0 0

.save v(ifout) v(xdut.outp) v(xdut.outn)

.control
set wr_singlescale
set wr_vecnames
* 200 ns to settle, then 14 LO periods (100 ns) measured
tran 20p 300n 0 20p
wrdata offset.dat v(ifout) v(xdut.outp) v(xdut.outn)
.endc

.end
