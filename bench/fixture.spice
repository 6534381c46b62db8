* Bench fixture around the top level: supply, ground connections, LO, probe
* resistor and IFOUT load. The including deck sets flo and lo_emf and drives
* node probe_emf.

* SUPPLY
vdd vdd 0 {vdd}

* GROUND CONNECTIONS
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n
rlognd lognd lognd_wire 0.5
llognd lognd_wire 0 0.5n

* LO FROM 50 OHM, RETURNED TO LOGND
vlo lo_emf lognd sin(0 {lo_emf} {flo})
rlo lo_emf lo 50

* PROBE FROM 50 OHM
rprobe probe_emf probe 50

* IFOUT LOAD
cload ifout 0 10p
rload ifout 0 100k

xdut vdd gndl lognd probe lo ifout submon
