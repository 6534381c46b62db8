* mixer_core alone: conversion gain from a differential 135 MHz RF input to OUTP at the 5 MHz IF

.param flo=140e6 frf=135e6 rf_pk=5m
.param vlo_high={vdd} vlo_low={vdd-0.45}
* follower output level, corner-following estimate
.param vrf_dc={vdd-0.76}

vdd vdd 0 {vdd}
rgndl gndl gndl_wire 0.5
lgndl gndl_wire 0 0.5n

xdut vdd gndl rfp rfn lop lon vbn vbp outp outn mixer_core

* BIAS UNITS
* Kit unit diodes at about 20 uA, each fed by a res_high_po.
xbn vbn vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
vmbn vdd vbn_feed 0
xrbn vbn_feed vbn gndl sky130_fd_pr__res_high_po W=0.35 L=60 mult=1 m=1
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vmbp vbp_sink 0 0
xrbp vbp vbp_sink gndl sky130_fd_pr__res_high_po W=0.35 L=55 mult=1 m=1

* LO DRIVE
* Square wave swung down from VDD, through the LO buffer's output resistance.
* tedge comes from the corner: the buffer's worst 10 to 90% quad edge on the
* whole IP (lo_edges bench, extracted core) over 0.8, as a full linear ramp.
vlop lop_emf 0 pulse({vlo_high} {vlo_low} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lon_emf 0 pulse({vlo_low} {vlo_high} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lop_emf lop 470
rlon lon_emf lon 470

* RF DRIVE
* Differential tone at the followers' level, through their output resistance.
vrfp rfp_emf 0 sin({vrf_dc} {rf_pk} {frf})
vrfn rfn_emf 0 sin({vrf_dc} {-rf_pk} {frf})
rrfp rfp_emf rfp 800
rrfn rfn_emf rfn 800

* OUTPUT LOADS
* OUTP and OUTN each drive an output follower with its sink of 10 VBN units,
* as the two drivers of IFOUT and IFOUTN do.
xfollowp vdd outp followp gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xsinkp followp vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
xseriesp followp ifout gndl sky130_fd_pr__res_high_po W=5.73 L=4 mult=1 m=1
cloadp ifout 0 10p
rloadp ifout 0 100k
xfollown vdd outn follown gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 mult=1 m=1
xsinkn follown vbn gndl gndl sky130_fd_pr__nfet_01v8 L=1 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
xseriesn follown ifoutn gndl sky130_fd_pr__res_high_po W=5.73 L=4 mult=1 m=1
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

.save v(rfp) v(rfn) v(outp) i(vmbn) i(vmbp)

.control
set wr_singlescale
set wr_vecnames
* one IF period to settle, one to measure
tran 20p 400n 0 20p
wrdata mixer_gain.dat v(rfp) v(rfn) v(outp)
* bias unit currents, for the record
meas tran ibn avg i(vmbn) from=200n to=400n > /dev/null
meas tran ibp avg i(vmbp) from=200n to=400n > /dev/null
let ibn_ua = ibn*1e6
let ibp_ua = ibp*1e6
print ibn_ua ibp_ua
.endc

.end
