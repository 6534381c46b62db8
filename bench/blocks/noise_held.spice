* output noise with the LO quad held in each state
.include corner.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/infollow.spice
.include ../../build/xschem/mixer_core.spice
.include ../../build/xschem/out_driver.spice

* 1 puts 1 uF on VBN and VBP, so that the bias lines drop out of the output noise
.param bias_bypass=0

* BLOCKS, JUNCTIONS AND WIRE LOADS
* Copied from spice/submon.spice. The LO buffer is left out, because its
* outputs are replaced by the held levels below, and so is its LO wire load.
xbias VDD GNDL VBN VBP VBR bias
xin VDD GNDL PROBE GNDL VBP RFP RFN infollow
xmix VDD GNDL RFP RFN LOP LON VBN VBP OUTP OUTN mixer_core
xout VDD GNDL OUTP OUTN VBN IFOUT IFOUTN out_driver
xdpw GNDL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
cdps PROBE VDD {sw_dnw_sub_cj*2.573e-8}
cw_rfp RFP GNDL 30f
cw_rfn RFN GNDL 30f
cw_lop LOP GNDL 25f
cw_lon LON GNDL 25f
cw_outp OUTP GNDL 15f
cw_outn OUTN GNDL 15f
cw_vbn VBN GNDL 100f
cw_vbp VBP VDD 100f
cw_vbr VBR GNDL 100f
cw_ifout IFOUT GNDL 20f
cw_ifoutn IFOUTN GNDL 20f

* FIXTURE
vdd vdd 0 {vdd}
rgndl gndl 0 0.5
vprobe probe_emf 0 dc 0 ac 1
rprobe probe_emf probe 50
cload ifout 0 10p
rload ifout 0 100k
cloadn ifoutn 0 10p
rloadn ifoutn 0 100k

* HELD LO LEVELS
* Each source sets its gate's drop below VDD (0 V high, 0.45 V low) behind a
* copy of the buffer's output-stage load (RL5A, RL5B), its output resistance
* on the side whose output device is off, so that it follows the corner and
* makes its own noise. The control block sets the drops.
vlop vdd lop_held 0
xrlop lop_held lop gndl sky130_fd_pr__res_high_po W=2.85 L=2.87
vlon vdd lon_held 0.45
xrlon lon_held lon gndl sky130_fd_pr__res_high_po W=2.85 L=2.87

* DIAGNOSTIC BYPASS OF THE BIAS LINES
cbypass_vbn vbn gndl {bias_bypass > 0 ? 1u : 1e-18}
cbypass_vbp vbp vdd {bias_bypass > 0 ? 1u : 1e-18}

.control
* ngspice -D bias_bypass (make block ... NGVARS=bias_bypass) sets the bypass
if $?bias_bypass
  alterparam bias_bypass = 1
  reset
  echo "bias lines bypassed with 1 uF"
end

set wr_singlescale
set wr_vecnames

* STATE A, LOP HIGH, THEN STATE B, LON HIGH
* Lin sweep, so that the band integral is a trapezoid sum on an even grid.
* ngspice's own onoise_total is not used, because a silent generator
* integrates to nan and voids it.
let k = 0
foreach state a b
  let lop_drop = 0.45 * k
  let lon_drop = 0.45 - lop_drop
  alter vlop dc = lop_drop
  alter vlon dc = lon_drop
  let k = k + 1

  op
  let lop_v = v(lop)
  let lon_v = v(lon)
  let outp_v = v(outp)
  let outn_v = v(outn)
  let tail_v = v(xmix.tail)
  echo "state $state: lop $&lop_v lon $&lon_v outp $&outp_v outn $&outn_v tail $&tail_v V"

  noise v(ifout) vprobe lin 101 4.5meg 5.5meg 1
  setplot previous
  wrdata noise_$state all

  let last = length(frequency) - 1
  let mid = last / 2
  let step = frequency[1] - frequency[0]
  if abs(frequency[mid] - 5e6) > 1
    echo "noise_held: the sweep has no point at 5 MHz"
    quit 1
  end
  let psd = onoise_spectrum * onoise_spectrum
  let band = step * (mean(psd) * length(psd) - (psd[0] + psd[last]) / 2)
  let onoise_uv = sqrt(band) * 1e6
  let density_nv = onoise_spectrum[mid] * 1e9
  set onoise_uv_$state = "$&onoise_uv"
  set density_nv_$state = "$&density_nv"

  * mixer load resistors (res_high_po)
  let load = onoise_r.xmix.xrlp.rbody^2 + onoise_r.xmix.xrlp.rhead^2 + onoise_r.xmix.xrln.rbody^2 + onoise_r.xmix.xrln.rhead^2
  let load_band = step * (mean(load) * length(load) - (load[0] + load[last]) / 2)
  let load_uv = sqrt(load_band) * 1e6
  set load_uv_$state = "$&load_uv"
end

* STATE AVERAGES, RMS
let onoise_uv = sqrt(($onoise_uv_a^2 + $onoise_uv_b^2) / 2)
let density_nv = sqrt(($density_nv_a^2 + $density_nv_b^2) / 2)
let load_uv = sqrt(($load_uv_a^2 + $load_uv_b^2) / 2)
echo "onoise_uv_a = $onoise_uv_a"
echo "onoise_uv_b = $onoise_uv_b"
echo "onoise_uv = $&onoise_uv"
echo "density_nv_a = $density_nv_a"
echo "density_nv_b = $density_nv_b"
echo "density_nv = $&density_nv"
echo "mixer_load_uv = $&load_uv"
.endc
.end
