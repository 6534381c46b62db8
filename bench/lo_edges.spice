* lo_edges: probe idle, LO 0 dBm at 140 MHz and at 1.005 GHz, quad gate edges and levels

.include spice/submon.spice
.include bench/fixture.spice

.param lo_mhz=140 lo_emf=0.632
.param flo={lo_mhz*1e6}

vprobe probe_emf 0 0

.save v(xdut.lop) v(xdut.lon)

.control
* Six periods settle and four are measured at each frequency. A failed meas
* keeps its old value, so every result starts at a sentinel and the run stops
* if one is still there.
foreach mhz 140 1005
  alterparam lo_mhz = $mhz
  reset
  let period = 1e-6/$mhz
  let tfrom = 6*period
  let tto = 10*period
  let tmax = period/800
  tran $&tmax $&tto 0 $&tmax

  * edges of each line against its own levels, each searched from a quarter
  * period before its mid crossing
  let failed = 0
  foreach line lop lon
    foreach result line_high line_low tmid_rise tmid_fall t10r t90r t90f t10f
      let $result = -1e30
    end
    meas tran line_high max v(xdut.$line) from=$&tfrom to=$&tto > /dev/null
    meas tran line_low min v(xdut.$line) from=$&tfrom to=$&tto > /dev/null
    let line_swing = line_high - line_low
    let v10 = line_low + 0.1*line_swing
    let v50 = line_low + 0.5*line_swing
    let v90 = line_low + 0.9*line_swing
    meas tran tmid_rise when v(xdut.$line)=$&v50 rise=1 td=$&tfrom > /dev/null
    meas tran tmid_fall when v(xdut.$line)=$&v50 fall=1 td=$&tfrom > /dev/null
    let rise_start = tmid_rise - period/4
    let fall_start = tmid_fall - period/4
    meas tran t10r when v(xdut.$line)=$&v10 rise=1 td=$&rise_start > /dev/null
    meas tran t90r when v(xdut.$line)=$&v90 rise=1 td=$&rise_start > /dev/null
    meas tran t90f when v(xdut.$line)=$&v90 fall=1 td=$&fall_start > /dev/null
    meas tran t10f when v(xdut.$line)=$&v10 fall=1 td=$&fall_start > /dev/null
    foreach result line_high line_low tmid_rise tmid_fall t10r t90r t90f t10f
      if $result < -1e29
        echo "lo_edges: $result of $line not measured at $mhz MHz"
        let failed = failed + 1
      end
    end
    let high_$line = line_high
    let low_$line = line_low
    let rise_$line = (t90r - t10r)*1e12
    let fall_$line = (t10f - t90f)*1e12
  end
  if failed > 0
    quit 1
  end

  let edge_ps = max(max(rise_lop, fall_lop), max(rise_lon, fall_lon))
  echo "edge_ps_$mhz = $&edge_ps"
  if $mhz = 140
    let swing = high_lop - low_lop
    echo "lo_high_v = $&high_lop"
    echo "lo_low_v = $&low_lop"
    echo "swing_v = $&swing"
  end
  destroy all
end
.endc

.end
