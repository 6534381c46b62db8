* p1db: probe at 135 MHz stepping up every IF window, LO 0 dBm at 140 MHz

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632
.param window=200n
* The EMF steps at the start of every window, where the 135 MHz sine crosses
* zero. One window settles at the first level. Four windows climb by 4 dB far
* below compression, then nine climb by 2 dB through it, which keeps the run
* near 6 CPU minutes on the extracted core. The junction under the IP takes
* about 2.5 dB at low level, so the first measured window sits near -40 dBV at
* the probe and the last near -10 dBV.
.param first_dbv=-37.5

bprobe probe_emf 0 v={sqrt(2)*10**((first_dbv + 4*max(min(floor(time/window), 4) - 1, 0) + 2*max(floor(time/window) - 4, 0))/20) * sin(2*pi*frf*time)}

.save v(probe) v(ifout)

.control
set wr_singlescale
set wr_vecnames
* one window to settle, then 13 measured steps up to -7.5 dBV of EMF
tran 20p 2.8u 0 20p
wrdata p1db.dat v(probe) v(ifout)
.endc

.end
