* model run: LO at the quad gates and the idle levels, whole IP, probe idle
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/spice/submon.spice
.include @ROOT@/bench/fixture.spice

.param flo=@F_LO@ lo_emf=0.632
vprobe probe_emf 0 0

.save v(xdut.lop) v(xdut.lon) v(xdut.rfp) v(xdut.rfn) v(ifout)

.control
set wr_singlescale
set wr_vecnames
tran 10p 80n 0 10p
let lop = v(xdut.lop)
let lon = v(xdut.lon)
let rfp = v(xdut.rfp)
let rfn = v(xdut.rfn)
wrdata lo.dat lop lon rfp rfn v(ifout)
.endc
.end
