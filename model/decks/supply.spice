* model run: LO currents in VDD and GNDL, whole IP on ideal connections, probe idle
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/std_cells.spice
.include @ROOT@/bench/switch_lines.spice
.include @ROOT@/spice/submon.spice

* IDEAL CONNECTIONS
* The bench's wires are left out, so each source reads the current that the
* IP draws at the LO before any bounce.
vdd vdd 0 {vdd}
vgndl gndl 0 0
vlognd lognd 0 0
vlo lo_emf 0 sin(0 0.632 @F_LO@)
rlo lo_emf lo 50
rprobe probe 0 50
rtap1 tap1 0 50
rtap2 tap2 0 50
rtap3 tap3 0 50
vdvdd dvdd 0 {vdd}
xlines dvdd 0 ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap=0 level={vdd}
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

xdut vdd gndl lognd probe tap1 tap2 tap3 0 lo ifout ifoutn
+ ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref submon

.save v(xdut.lop) v(xdut.lon) i(vdd) i(vgndl)

.control
set wr_singlescale
set wr_vecnames
tran 10p 80n 0 10p
let lop = v(xdut.lop)
let lon = v(xdut.lon)
let supply = -i(vdd)
let ground = i(vgndl)
wrdata supply.dat lop lon supply ground
.endc
.end
