* Bench fixture around the top level: supply, ground connections, LO, probe
* resistor and the IFOUT and IFOUTN loads. The including deck sets flo and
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

* PROBE FROM 50 OHM
rprobe probe_emf probe 50

* IFOUT AND IFOUTN LOADS
* IFOUTN is loaded like IFOUT; cload_n moves it for the load-match case.
.param cload_n=10p
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 {cload_n}
rloadn ifoutn 0 100k

xdut vdd gndl lognd probe lo ifout ifoutn submon
