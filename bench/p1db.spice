* p1db: probe at 135 MHz held at rising levels until the IF has settled, LO 0 dBm at 140 MHz

.include spice/submon.spice
.include bench/fixture.spice

.param flo=140e6 frf=135e6 lo_emf=0.632

* LEVEL TIMING
* The first level is the chain bench's stimulus and run, -40 dBV of EMF from
* t = 0 to 600 ns, measured over its last IF window, so its gain is the
* chain's gain. Every later level is held for 41 RF periods (303.7 ns) and
* measured over its last IF window, which leaves 104 ns after each step for
* the IF path (about 25 ns effective) to settle. Steps fall on whole RF
* periods, so the step sources stay in phase with each other.
.param first=600n hold={41/frf}

* PROBE STEPS
* Each source adds the next step of EMF from the start of its level, where
* the 135 MHz sine crosses zero. Three small-signal levels, then 6 and 4 dB
* up to -22 dBV, then 2 dB steps through compression to -12 dBV, 2 dB over
* the highest compression point of the corners. The levels
* are EMF in dBV, and the junction under the IP takes under 0.1 dB of them.
vstep0 probe_emf step1 sin(0 {sqrt(2)*10**(-40/20)} {frf} 0)
vstep1 step1 step2 sin(0 {sqrt(2)*(10**(-36/20) - 10**(-40/20))} {frf} {first})
vstep2 step2 step3 sin(0 {sqrt(2)*(10**(-32/20) - 10**(-36/20))} {frf} {first + 1*hold})
vstep3 step3 step4 sin(0 {sqrt(2)*(10**(-26/20) - 10**(-32/20))} {frf} {first + 2*hold})
vstep4 step4 step5 sin(0 {sqrt(2)*(10**(-22/20) - 10**(-26/20))} {frf} {first + 3*hold})
vstep5 step5 step6 sin(0 {sqrt(2)*(10**(-20/20) - 10**(-22/20))} {frf} {first + 4*hold})
vstep6 step6 step7 sin(0 {sqrt(2)*(10**(-18/20) - 10**(-20/20))} {frf} {first + 5*hold})
vstep7 step7 step8 sin(0 {sqrt(2)*(10**(-16/20) - 10**(-18/20))} {frf} {first + 6*hold})
vstep8 step8 step9 sin(0 {sqrt(2)*(10**(-14/20) - 10**(-16/20))} {frf} {first + 7*hold})
vstep9 step9 0 sin(0 {sqrt(2)*(10**(-12/20) - 10**(-14/20))} {frf} {first + 8*hold})

.save v(probe) v(ifout)

.control
set wr_singlescale
set wr_vecnames
* the first level, then nine held levels, and 1 ns more so that the last
* window ends inside the run
let tstop = 600e-9 + 9*41/135e6 + 1e-9
tran 20p $&tstop 0 20p
wrdata p1db.dat v(probe) v(ifout)
.endc

.end
