* p1db: probe at 135 MHz stepping up 1 dB every IF window, LO 0 dBm at 140 MHz

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632
.param window=200n
* EMF steps up 1 dB at the start of every window, where the 135 MHz sine
* crosses zero. The junction under the IP takes about 2.5 dB at low level, so
* the first measured window (the third) sits near -40 dBV at the probe.
.param first_dbv=-39.5

bprobe probe_emf 0 v={sqrt(2)*10**((first_dbv + floor(time/window))/20) * sin(2*pi*frf*time)}

.save v(probe) v(ifout)

.control
set wr_singlescale
set wr_vecnames
* two windows to settle, then 29 measured steps up to -9.5 dBV of EMF
tran 20p 6.2u 0 20p
wrdata p1db.dat v(probe) v(ifout)
.endc

.end
