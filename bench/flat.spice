* flat: gain at 1.000 GHz (LO 1.005 GHz) less gain at 135 MHz (LO 140 MHz)

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632
* -40 dBV rms of EMF; the DNW junction under the IP takes under 0.1 dB of it
* at 135 MHz, and probe_dbv prints the level reached
.param probe_emf_pk={sqrt(2)*10**(-40/20)}

vprobe probe_emf 0 sin(0 {probe_emf_pk} {frf})

.save v(probe) v(ifout)

.control
set wr_singlescale
set wr_vecnames
* two IF windows to settle, one to measure, at each tone
tran 20p 600n 0 20p
wrdata flat_low.dat v(probe) v(ifout)
destroy all
alterparam flo=1.005e9
alterparam frf=1.000e9
reset
tran 5p 600n 0 5p
wrdata flat_high.dat v(probe) v(ifout)
.endc

.end
