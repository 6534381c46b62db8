* probe_mux ac response, isolation, reference match and noise
.include corner.spice
.include std_cells.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/infollow.spice
.include ../../build/xschem/probe_mux.spice

* SUPPLIES AND BIAS LINE
* The logic buffers have a supply of their own, so idvdd is theirs alone.
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
xbias vdd gndl vbn vbp vbr bias
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}
rgndl gndl gndl_return 0.5
lgndl gndl_return 0 0.5n

* TAPS FROM 50 OHM
vprobe0 emf0 0 dc 0 ac 1
rprobe0 emf0 probe0 50
vprobe1 emf1 0 dc 0 ac 0
rprobe1 emf1 probe1 50
vprobe2 emf2 0 dc 0 ac 0
rprobe2 emf2 probe2 50
vprobe3 emf3 0 dc 0 ac 0
rprobe3 emf3 probe3 50

* GATE LINES
* Tap 0 is selected and the reference switch is on. Every line has a
* buffer of its own, its input tied to DVDD or to ground.
xbuf_ser0 dvdd 0 0 dvdd dvdd ser0 sky130_fd_sc_hd__buf_2
xbuf_ser1 0 0 0 dvdd dvdd ser1 sky130_fd_sc_hd__buf_2
xbuf_ser2 0 0 0 dvdd dvdd ser2 sky130_fd_sc_hd__buf_2
xbuf_ser3 0 0 0 dvdd dvdd ser3 sky130_fd_sc_hd__buf_2
xbuf_sh0 0 0 0 dvdd dvdd sh0 sky130_fd_sc_hd__buf_2
xbuf_sh1 dvdd 0 0 dvdd dvdd sh1 sky130_fd_sc_hd__buf_2
xbuf_sh2 dvdd 0 0 dvdd dvdd sh2 sky130_fd_sc_hd__buf_2
xbuf_sh3 dvdd 0 0 dvdd dvdd sh3 sky130_fd_sc_hd__buf_2
xbuf_serref dvdd 0 0 dvdd dvdd serref sky130_fd_sc_hd__buf_2
xbuf_shref 0 0 0 dvdd dvdd shref sky130_fd_sc_hd__buf_2

xdut probe0 probe1 probe2 probe3 psel pref gndl ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref probe_mux

* FOLLOWER PAIR
xfollow vdd gndl psel pref vbp rfp rfn infollow

* MIXER RF PAIR AS LOAD
* As in the infollow bench, the tail sources sit at RFx - 0.75 V.
vtailp tailp 0 0.3
vtailn tailn 0 0.3
vdrain rf_drain 0 0.8
xloadp rf_drain rfp tailp gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xloadn rf_drain rfn tailn gndl sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
cwirep rfp gndl 30f
cwiren rfn gndl 30f

* MATCH FIXTURE
* rmatch ties tap 0 to GNDL for the match run, and the test currents return
* to GNDL, so that both inputs are measured against the follower's own ground.
rmatch probe0 gndl 1e12
itest_psel gndl psel dc 0 ac 0
itest_pref gndl pref dc 0 ac 0

.control
op
let tail_p = v(rfp) - 0.75
let tail_n = v(rfn) - 0.75
alter vtailp dc = tail_p
alter vtailn dc = tail_n

* STATIC CURRENTS
op
let idvdd = -1e6 * i(vdvdd)
let idd = -1000 * i(vdd)
let ser_on = v(ser0)
let sh_off = v(sh0)
echo "gate lines: ser0 $&ser_on V, sh0 $&sh_off V"
echo "idvdd_ua = $&idvdd"
echo "idd_ma = $&idd"

* SERIES RESISTANCE
* 1 A into PSEL at 10 MHz, where the node capacitance carries next to none.
alter @vprobe0[acmag] = 0
alter @itest_psel[acmag] = 1
ac lin 1 10meg 10meg
let r_series = real(v(psel) - v(probe0))
echo "r_series_ohm = $&r_series"

* PSEL CAPACITANCE
ac lin 1 1g 1g
let c_psel = 1e15 * imag(1 / v(psel)) / (2 * pi * 1e9)
echo "c_psel_ff = $&c_psel"
alter @itest_psel[acmag] = 0

* SELECTED TAP
alter @vprobe0[acmag] = 1
ac dec 50 10meg 100g
let loss = db(v(psel) / v(probe0))
let drive = db(v(psel) / v(emf0))
let rf_sel = db(v(rfp) - v(rfn))
let psel_sel = db(v(psel))
meas ac loss_135m_db find loss at=135meg
meas ac loss_1g_db find loss at=1g
meas ac loss_ref find loss at=10meg
let level = loss_ref - 3
meas ac pole_hz when loss = level fall=1
let pole = pole_hz / 1e9
echo "pole_ghz = $&pole"
meas ac drive_ref find drive at=10meg
let level = drive_ref - 3
meas ac pole_50_hz when drive = level fall=1
let pole_50 = pole_50_hz / 1e9
echo "pole_50_ghz = $&pole_50"
meas ac rf_sel_135m find rf_sel at=135meg
meas ac rf_sel_1g find rf_sel at=1g
meas ac psel_sel_135m find psel_sel at=135meg
meas ac psel_sel_1g find psel_sel at=1g
set rf_sel_135m = "$&rf_sel_135m"
set rf_sel_1g = "$&rf_sel_1g"
set psel_sel_135m = "$&psel_sel_135m"
set psel_sel_1g = "$&psel_sel_1g"

* DESELECTED TAP
alter @vprobe0[acmag] = 0
alter @vprobe1[acmag] = 1
ac dec 50 10meg 100g
let rf_off = db(v(rfp) - v(rfn))
let psel_off = db(v(psel))
meas ac rf_off_135m find rf_off at=135meg
meas ac rf_off_1g find rf_off at=1g
meas ac psel_off_135m find psel_off at=135meg
meas ac psel_off_1g find psel_off at=1g
let isolation_1g = $rf_sel_1g - rf_off_1g
let isolation_135m = $rf_sel_135m - rf_off_135m
let isolation_psel_1g = $psel_sel_1g - psel_off_1g
let isolation_psel_135m = $psel_sel_135m - psel_off_135m
echo "isolation_1g_db = $&isolation_1g"
echo "isolation_135m_db = $&isolation_135m"
echo "isolation_psel_1g_db = $&isolation_psel_1g"
echo "isolation_psel_135m_db = $&isolation_psel_135m"
alter @vprobe1[acmag] = 0

* SWITCH NOISE AT PSEL
alter @vprobe0[acmag] = 1
noise v(psel) vprobe0 lin 1 135meg 135meg 1
let switch_psd = 0
let switch_psd = switch_psd + {onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8}^2
let switch_psd = switch_psd + {onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8}^2
let switch_psd = switch_psd + {onoise.m.xdut.xm7.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm8.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm9.msky130_fd_pr__nfet_01v8}^2
let switch_psd = switch_psd + {onoise.m.xdut.xm10.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm11.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm12.msky130_fd_pr__nfet_01v8}^2
let switch_psd = switch_psd + {onoise.m.xdut.xm13.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm14.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm15.msky130_fd_pr__nfet_01v8}^2
let switch_nv = 1e9 * sqrt(switch_psd)
let psel_nv = 1e9 * onoise_spectrum
echo "switch_noise_nv = $&switch_nv"
echo "psel_noise_nv = $&psel_nv"

* DESELECTED TAP OFF GNDL
* A tap may sit up to 100 mV off GNDL, which opens the off series device
* a little into the grounded middle node.
alter vprobe1 dc = -0.1
op
let leak_low = abs(i(vprobe1))
set leak_low = "$&leak_low"
alter vprobe1 dc = 0.1
op
let leak_high = abs(i(vprobe1))
let leak = 1e9 * ($leak_low + leak_high + abs($leak_low - leak_high)) / 2
echo "tap_leak_na = $&leak"
alter vprobe1 dc = 0

* REFERENCE MATCH
* Tap 0 sits on GNDL through rmatch in place of its 50 ohm source, so that
* PSEL and PREF look back into the switches alone.
alter rprobe0 = 1e12
alter rmatch = 1e-3
alter @itest_psel[acmag] = 1
ac lin 1 1g 1g
let z_sel = v(psel) - v(gndl)
let z_sel_db = db(z_sel)
let z_sel_deg = 180 / pi * ph(z_sel)
set z_sel_db = "$&z_sel_db"
set z_sel_deg = "$&z_sel_deg"
alter @itest_psel[acmag] = 0
alter @itest_pref[acmag] = 1
ac lin 1 1g 1g
let z_ref = v(pref) - v(gndl)
let match = db(z_ref) - $z_sel_db
let match_phase = 180 / pi * ph(z_ref) - $z_sel_deg
let z_ref_mag = mag(z_ref)
echo "z_ref_1g_ohm = $&z_ref_mag"
echo "match_1g_db = $&match"
echo "match_1g_deg = $&match_phase"
.endc
.end
