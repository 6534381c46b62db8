* chain: probe -40 dBV at 135 MHz, LO 0 dBm at 140 MHz, gain and supply current

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632
* -40 dBV rms of EMF; the DNW junction under the IP takes under 0.1 dB of it
* at 135 MHz, and probe_dbv prints the level reached
.param probe_emf_pk={sqrt(2)*10**(-40/20)}

vprobe probe_emf 0 sin(0 {probe_emf_pk} {frf})

.save v(probe) v(ifout) i(vdd)

.control
set wr_singlescale
set wr_vecnames
* two IF windows to settle, one to measure
tran 20p 600n 0 20p
let idd = -i(vdd)
wrdata chain.dat v(probe) v(ifout) idd
.endc

.end
