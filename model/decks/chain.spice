* model run: whole chain, probe -40 dBV at 135 MHz, LO 0 dBm at 140 MHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/spice/submon.spice
.include @ROOT@/bench/fixture.spice

.param flo=@F_LO@ frf=@F_RF@ lo_emf=0.632
.param probe_emf_pk={sqrt(2)*10**(-40/20)}
vprobe probe_emf 0 sin(0 {probe_emf_pk} {frf})

.save v(probe) v(ifout) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 20p 600n 0 20p
let idd = -i(vdd)
wrdata chain.dat v(probe) v(ifout) idd
.endc
.end
