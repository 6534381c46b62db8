* LO buffer transient into the mixer quad gates

.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/lo_buffer.spice

.param lo_mhz=140 lo_att_db=0
.param lo_emf={0.632*pwr(10, -lo_att_db/20)}

* SUPPLY AND GROUND RETURNS
vdd vdd 0 {vdd}
rgndl gndl gndl_pkg 0.5
lgndl gndl_pkg 0 0.5n
rlognd lognd lognd_pkg 0.5
llognd lognd_pkg 0 0.5n

* VBR LINE
* The real bias has its own supply, so that idd counts the buffer alone and
* the tail currents follow the corner.
vbias bias_supply 0 {vdd}
xbias bias_supply gndl vbn vbp vbr bias
.nodeset v(xbias.ncore)=0.95 v(xbias.pg)={vdd-0.9}

* LO SOURCE
vlo lo_emf lognd sin(0 {lo_emf} {lo_mhz*1e6})
rlo lo_emf lo 50

xdut vdd gndl lognd lo vbr lop lon lo_buffer

* MIXER QUAD GATES AND WIRE
vqs quad_source 0 1.0
vqd quad_drain 0 1.5
xqp1 quad_drain lop quad_source gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xqp2 quad_drain lop quad_source gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xqn1 quad_drain lon quad_source gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xqn2 quad_drain lon quad_source gndl sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
cwp lop gndl 25f
cwn lon gndl 25f

.save v(lo) v(lognd) v(lop) v(lon) i(vdd)

.control
* Three periods settle, five are measured, and the step limit follows the
* period. A failed meas keeps its old value, so every result starts at a
* sentinel and the run stops if one is still there.
foreach mhz 140 1005
  alterparam lo_mhz = $mhz
  reset
  let period = 1e-6/$mhz
  let tfrom = 3*period
  let tto = 8*period
  let tmax = period/800
  tran $&tmax $&tto 0 $&tmax

  foreach result idd vhigh vlow vpin_max vpin_min tcross_up tcross_down tcross_next vcross
    let $result = -1e30
  end

  * levels and supply
  meas tran idd avg i(vdd) from=$&tfrom to=$&tto > /dev/null
  meas tran vhigh max v(lop) from=$&tfrom to=$&tto > /dev/null
  meas tran vlow min v(lop) from=$&tfrom to=$&tto > /dev/null
  let vpin = v(lo) - v(lognd)
  meas tran vpin_max max vpin from=$&tfrom to=$&tto > /dev/null
  meas tran vpin_min min vpin from=$&tfrom to=$&tto > /dev/null
  let swing = vhigh - vlow

  * crossing of LOP and LON
  let vdiff = v(lop) - v(lon)
  meas tran tcross_up when vdiff=0 rise=1 td=$&tfrom > /dev/null
  meas tran tcross_down when vdiff=0 fall=1 td=$&tcross_up > /dev/null
  meas tran tcross_next when vdiff=0 rise=1 td=$&tcross_down > /dev/null
  meas tran vcross find v(lop) at=$&tcross_up > /dev/null

  let failed = 0
  foreach result idd vhigh vlow vpin_max vpin_min tcross_up tcross_down tcross_next vcross
    if $result < -1e29
      echo "lo_buffer_tran: $result not measured at $mhz MHz"
      let failed = failed + 1
    end
  end

  * edges of each line against its own levels, each searched from a quarter
  * period before its mid crossing
  foreach line lop lon
    foreach result line_high line_low tmid_rise tmid_fall t10r t90r t90f t10f
      let $result = -1e30
    end
    meas tran line_high max v($line) from=$&tfrom to=$&tto > /dev/null
    meas tran line_low min v($line) from=$&tfrom to=$&tto > /dev/null
    let line_swing = line_high - line_low
    let v10 = line_low + 0.1*line_swing
    let v50 = line_low + 0.5*line_swing
    let v90 = line_low + 0.9*line_swing
    meas tran tmid_rise when v($line)=$&v50 rise=1 td=$&tfrom > /dev/null
    meas tran tmid_fall when v($line)=$&v50 fall=1 td=$&tfrom > /dev/null
    let rise_start = tmid_rise - period/4
    let fall_start = tmid_fall - period/4
    meas tran t10r when v($line)=$&v10 rise=1 td=$&rise_start > /dev/null
    meas tran t90r when v($line)=$&v90 rise=1 td=$&rise_start > /dev/null
    meas tran t90f when v($line)=$&v90 fall=1 td=$&fall_start > /dev/null
    meas tran t10f when v($line)=$&v10 fall=1 td=$&fall_start > /dev/null
    foreach result line_high line_low tmid_rise tmid_fall t10r t90r t90f t10f
      if $result < -1e29
        echo "lo_buffer_tran: $result of $line not measured at $mhz MHz"
        let failed = failed + 1
      end
    end
    let rise_$line = (t90r - t10r)*1e12
    let fall_$line = (t10f - t90f)*1e12
  end
  if failed > 0
    quit 1
  end

  let idd_ma = -idd*1e3
  let trise_ps = rise_lop
  let tfall_ps = fall_lop
  let edge_ps = max(max(rise_lop, fall_lop), max(rise_lon, fall_lon))
  let duty = (tcross_down - tcross_up)/(tcross_next - tcross_up)
  let cross_frac = (vcross - vlow)/swing
  let vin_pk = (vpin_max - vpin_min)/2

  echo "idd_ma_$mhz = $&idd_ma"
  echo "lo_high_v_$mhz = $&vhigh"
  echo "lo_low_v_$mhz = $&vlow"
  echo "swing_v_$mhz = $&swing"
  echo "trise_ps_$mhz = $&trise_ps"
  echo "tfall_ps_$mhz = $&tfall_ps"
  echo "edge_ps_$mhz = $&edge_ps"
  echo "duty_$mhz = $&duty"
  echo "cross_frac_$mhz = $&cross_frac"
  echo "vin_pk_$mhz = $&vin_pk"
end
.endc

.end
