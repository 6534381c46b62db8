* p1db: probe at 135 MHz stepping up every IF window, LO 0 dBm at 140 MHz

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632
.param window=200n

* PROBE STEPS
* Each source adds the next step of EMF from the start of its window, where
* the 135 MHz sine crosses zero, so the level rises without a break in the
* wave. One window settles at the first level. Four windows climb by 4 dB far
* below compression, then nine climb by 2 dB through it, which keeps the run
* near 6 CPU minutes on the extracted core. The levels are EMF in dBV, and
* the junction under the IP takes under 0.1 dB of them, so the measured
* windows run from -40 to -10 dBV at the probe.
vstep0 probe_emf step1 sin(0 {sqrt(2)*10**(-40/20)} {frf} {0*window})
vstep2 step1 step2 sin(0 {sqrt(2)*(10**(-36/20) - 10**(-40/20))} {frf} {2*window})
vstep3 step2 step3 sin(0 {sqrt(2)*(10**(-32/20) - 10**(-36/20))} {frf} {3*window})
vstep4 step3 step4 sin(0 {sqrt(2)*(10**(-28/20) - 10**(-32/20))} {frf} {4*window})
vstep5 step4 step5 sin(0 {sqrt(2)*(10**(-26/20) - 10**(-28/20))} {frf} {5*window})
vstep6 step5 step6 sin(0 {sqrt(2)*(10**(-24/20) - 10**(-26/20))} {frf} {6*window})
vstep7 step6 step7 sin(0 {sqrt(2)*(10**(-22/20) - 10**(-24/20))} {frf} {7*window})
vstep8 step7 step8 sin(0 {sqrt(2)*(10**(-20/20) - 10**(-22/20))} {frf} {8*window})
vstep9 step8 step9 sin(0 {sqrt(2)*(10**(-18/20) - 10**(-20/20))} {frf} {9*window})
vstep10 step9 step10 sin(0 {sqrt(2)*(10**(-16/20) - 10**(-18/20))} {frf} {10*window})
vstep11 step10 step11 sin(0 {sqrt(2)*(10**(-14/20) - 10**(-16/20))} {frf} {11*window})
vstep12 step11 step12 sin(0 {sqrt(2)*(10**(-12/20) - 10**(-14/20))} {frf} {12*window})
vstep13 step12 0 sin(0 {sqrt(2)*(10**(-10/20) - 10**(-12/20))} {frf} {13*window})

.save v(probe) v(ifout)

.control
set wr_singlescale
set wr_vecnames
* one window to settle, then 13 measured steps up to -10 dBV of EMF
tran 20p 2.8u 0 20p
wrdata p1db.dat v(probe) v(ifout)
.endc

.end
