* substrate fixture transfer and input impedances at 135 MHz and 1 GHz
.include corner.spice
.include ../substrate.spice

* INJECTION
* The injector is a voltage behind about 2 kohm, so a current source stands
* in for it. The idle injection tap floats.
iinj0 0 inj0 dc 0 ac 0
iinj1 0 inj1 dc 0 ac 0

xsubstrate inj0 inj1 tap0 tap1 tap2 tap3 sub 0 substrate

* MONITOR LOADS
* Each tap sees a deselected switch to GNDL, and SUB sees the deep n-well
* junction to VDD, which is AC ground here.
rgndl gndl gndl_return 0.5
lgndl gndl_return 0 0.5n
ctap0 tap0 gndl 80f
ctap1 tap1 gndl 80f
ctap2 tap2 gndl 80f
ctap3 tap3 gndl 80f
cdnw sub 0 2p

.control
define larger(a, b) (a + b + abs(a - b)) / 2

* TRANSFER IMPEDANCES
* Taps are read against GNDL as the monitor reads them, SUB and the
* injection taps against the bench ground. depth is how far a node sits
* below the tap beside the driven injection tap.
foreach drive 0 1
  if $drive eq 0
    set neighbour = tap2
  else
    set neighbour = tap3
  end
  alter @iinj{$drive}[acmag] = 1
  foreach band 135m 1g
    if $band eq 1g
      ac lin 1 1e9 1e9
    else
      ac lin 1 135e6 135e6
    end
    let z_neighbour = mag(v({$neighbour}) - v(gndl))
    foreach tap tap0 tap1 tap2 tap3
      let z = mag(v({$tap}) - v(gndl))
      let depth = db(z_neighbour / z)
      echo "z_inj{$drive}_{$tap}_{$band}_ohm = $&z"
      set depth_{$tap}_{$drive}_{$band} = "$&depth"
    end
    let z = mag(v(sub))
    let depth = db(z_neighbour / z)
    echo "z_inj{$drive}_sub_{$band}_ohm = $&z"
    set depth_sub_{$drive}_{$band} = "$&depth"
    let z_in = mag(v(inj{$drive}))
    echo "zin_inj{$drive}_{$band}_ohm = $&z_in"

    let ratio_12 = db((v(tap1) - v(gndl)) / (v(tap2) - v(gndl)))
    let ratio_23 = db((v(tap2) - v(gndl)) / (v(tap3) - v(gndl)))
    echo "ratio_tap1_tap2_inj{$drive}_{$band}_db = $&ratio_12"
    echo "ratio_tap2_tap3_inj{$drive}_{$band}_db = $&ratio_23"
    set ratio_12_{$band} = "$&ratio_12"
    set ratio_23_{$band} = "$&ratio_23"
  end
  let change_12 = $ratio_12_1g - $ratio_12_135m
  let change_23 = $ratio_23_1g - $ratio_23_135m
  echo "ratio_tap1_tap2_inj{$drive}_change_db = $&change_12"
  echo "ratio_tap2_tap3_inj{$drive}_change_db = $&change_23"
  alter @iinj{$drive}[acmag] = 0
end

* DEPTH BELOW THE NEIGHBOUR
* The deepest point over both injection taps and both frequencies. The
* neighbour's own depth is 0 dB and never the largest.
let depth = larger(larger($depth_tap0_0_135m, $depth_tap0_0_1g), larger($depth_tap0_1_135m, $depth_tap0_1_1g))
echo "depth_tap0_db = $&depth"
let depth = larger(larger($depth_tap1_0_135m, $depth_tap1_0_1g), larger($depth_tap1_1_135m, $depth_tap1_1_1g))
echo "depth_tap1_db = $&depth"
let depth = larger($depth_tap2_1_135m, $depth_tap2_1_1g)
echo "depth_tap2_db = $&depth"
let depth = larger($depth_tap3_0_135m, $depth_tap3_0_1g)
echo "depth_tap3_db = $&depth"
let depth = larger(larger($depth_sub_0_135m, $depth_sub_0_1g), larger($depth_sub_1_135m, $depth_sub_1_1g))
echo "depth_sub_db = $&depth"
.endc
.end
