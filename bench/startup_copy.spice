* One copy of the IP for the start-up benches: its own supply node, ground
* connections, LO and probe generators returned to the bench ground, the
* probe mux lines from kit buffers on the same supply, and the IFOUT and
* IFOUTN loads. lo_pk is the LO generator's peak EMF (0 holds it
* idle behind its 50 ohm).

.include switch_lines.spice
.include substrate.spice

.subckt startup_copy supply lo_pk=0 flo=140e6
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 0.5n
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n
rlognd lognd lognd_wire 0.5
llognd lognd_wire 0 0.5n
vlo lo_emf 0 sin(0 {lo_pk} {flo})
rlo lo_emf lo 50
rprobe probe 0 50
xsubstrate inj0 inj1 tap0 tap1 tap2 tap3 sub 0 substrate
rdvdd supply dvdd_wire 0.5
ldvdd dvdd_wire dvdd 0.5n
rdgnd dgnd dgnd_wire 0.5
ldgnd dgnd_wire 0 0.5n
xlines dvdd dgnd ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap=0 level={vdd}
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k
xdut vdd gndl lognd probe tap1 tap2 tap3 sub lo ifout ifoutn
+ ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref submon
.ends startup_copy
