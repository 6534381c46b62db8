* Bench fixture around the top level: supply, ground connections, LO, probe
* resistor, the substrate network on the other taps and SUB, the probe mux
* lines and the IFOUT and IFOUTN loads. The including deck sets flo and
* lo_emf and drives node probe_emf. Every generator returns to the bench
* ground (node 0), so the supply, GNDL and LOGND connections carry their own
* currents.

* SUPPLY THROUGH ITS CONNECTION
* ripple_pk is the peak of a tone at f_ripple on the bench supply; the
* supply-ripple bench raises it with alterparam.
.param ripple_pk=0 f_ripple=5e6
vdd supply 0 dc {vdd} sin({vdd} {ripple_pk} {f_ripple})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 0.5n

* GROUND CONNECTIONS
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n
rlognd lognd lognd_wire 0.5
llognd lognd_wire 0 0.5n

* LO FROM 50 OHM
vlo lo_emf 0 sin(0 {lo_emf} {flo})
rlo lo_emf lo 50

.include switch_lines.spice
.include substrate.spice

* PROBE0 FROM 50 OHM, THE OTHER TAPS AND SUB
rprobe probe_emf probe 50
* PROBE1 to PROBE3 and SUB sit on the substrate fixture. Its injection taps
* are idle and its TAP0 is left open, because PROBE0 has its own source.
xsubstrate inj0 inj1 net_tap0 net_tap1 net_tap2 net_tap3 sub 0 substrate

* TONE ON ONE OTHER TAP
* A source in series with each tap adds tap_pk at tap_f on the tap named by
* tap_on, for the isolation bench; it is 0 V in every other bench.
.param tap_pk=0 tap_f=1e9 tap_on=0
vtap1 tap1 net_tap1 sin(0 {tap_pk*(tap_on==1)} {tap_f})
vtap2 tap2 net_tap2 sin(0 {tap_pk*(tap_on==2)} {tap_f})
vtap3 tap3 net_tap3 sin(0 {tap_pk*(tap_on==3)} {tap_f})

* PROBE MUX LINES
* tap selects the probe tap; every bench reads PROBE0.
.param tap=0
vdvdd dvdd_supply 0 {vdd}
rdvdd dvdd_supply dvdd_wire 0.5
ldvdd dvdd_wire dvdd 0.5n
rdgnd dgnd dgnd_wire 0.5
ldgnd dgnd_wire 0 0.5n
xlines dvdd dgnd ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref switch_lines tap={tap} level={vdd}

* IFOUT AND IFOUTN LOADS
* IFOUTN is loaded like IFOUT; cload_n moves it for the load-match case.
.param cload_n=10p
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 {cload_n}
rloadn ifoutn 0 100k

xdut vdd gndl lognd probe tap1 tap2 tap3 sub lo ifout ifoutn
+ ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref submon
