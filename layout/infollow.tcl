drc off
units internal
snap internal
load infollow
box values 0 0 0 0

# PROCEDURES
# Coordinates are in um. Every device is placed by its own origin, which the
# generator puts at the centre of its diffusion when it has gate contacts on
# both sides, and at the centre of its outline for MIMs and resistor arrays.
# A flipped device is mirrored about that centre.
proc device {name x y flip generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

proc pfet {name x y args} {
    device $name $x $y 0 sky130_fd_pr__pfet_01v8_lvt guard 0 {*}$args
}

proc at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via3_draw
}

# via1, via2 and via3 stacked on one point, or via2 and via3 alone; the
# metal3 between them is padded to its minimum area
proc stack {x y {from metal1}} {
    if {$from eq "metal1"} {
        via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::mcon_draw horz
}

# via1 from a vertical device strip at x onto the track y1..y2
proc strip_to {x y1 y2} {
    set half [expr {max(0.13, ($y2 - $y1) / 2 - 0.05)}]
    set y [expr {($y1 + $y2) / 2}]
    via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

# via2 from the track y1..y2 onto the strap at x
proc track_to {x y1 y2} {
    global strap
    set half [expr {max(0.14, ($y2 - $y1) / 2 - 0.05)}]
    set y [expr {($y1 + $y2) / 2}]
    via2 [expr {$x - $strap + 0.05}] [expr {$y - $half}] [expr {$x + $strap - 0.05}] [expr {$y + $half}]
}

proc pin {name index layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# FLOOR PLAN
set pitch 1.29              ;# finger pitch of the L=1 sources
set row1 0.0                ;# source row, A B B A
set row2 -6.0               ;# source row, B A A B
set row3 -13.5              ;# follower row
set rfp_x -0.645            ;# output straps on metal3, over the two centre gates
set rfn_x 0.645
set strap 0.2               ;# half width of the output straps
set lane 0.15               ;# half width of the RF tracks
set gate_x 5.0              ;# gate risers on metal4, either side of the axis
set gate_y -18.15           ;# gate tracks under the follower row
set mim_x 19.13             ;# coupling MIMs, centred either side of the axis
set mim_y -37.9             ;# bottom plates 1.4 um under the GNDL straps
set res_x 27.5              ;# gate resistors, beside the transistors
set res_y -9.755            ;# puts their guard rings on the GNDL rail
set res_pitch 0.83          ;# segment pitch of the resistor generator
set top 6.5                 ;# deep n-well edges
set bottom -55.7
set side 37.5

# CURRENT SOURCES
# Each source is four pieces of 6 fingers (three VBP units) that share their
# end strips with the next piece, so every row is one diffusion of 26 fingers
# with a dummy finger at each end. Outer strips of a piece are VDD, which
# leaves 12 drain strips on each of RFP and RFN.
proc source_row {y order} {
    global pitch
    set tag [expr {int(-$y)}]
    set half [expr {12.5 * $pitch}]
    pfet dummy_l$tag -$half $y w 4 l 1 nf 1
    pfet dummy_r$tag $half $y w 4 l 1 nf 1
    for {set i 0} {$i < 4} {incr i} {
        set net [lindex $order $i]
        pfet src_${net}_$tag$i [expr {(6 * $i - 9) * $pitch}] $y w 4 l 1 nf 6
    }

    # tracks: VDD above, then the two drain nets
    set vdd_lo [expr {$y + 1.0}]
    set vdd_hi [expr {$y + 1.6}]
    rect metal2 -18.1 $vdd_lo 18.1 $vdd_hi
    global lane
    set track(upper) [list [expr {$y - $lane}] [expr {$y + $lane}]]
    set track(lower) [list [expr {$y - 1.2 - $lane}] [expr {$y - 1.2 + $lane}]]
    set where([lindex $order 0]) upper
    set where([lindex $order 1]) lower
    foreach side {upper lower} {
        rect metal2 -14.4 [lindex $track($side) 0] 14.4 [lindex $track($side) 1]
    }

    for {set g 0} {$g <= 26} {incr g} {
        set x [expr {($g - 13) * $pitch}]
        if {$g % 2 == 1 || $g == 0 || $g == 26} {
            strip_to $x $vdd_lo $vdd_hi
        } else {
            set net [lindex $order [expr {($g - 2) / 6}]]
            strip_to $x {*}$track($where($net))
        }
    }

    # dummy gates tied to their outer strips
    foreach sign {-1 1} {
        set strip [expr {$sign * 13 * $pitch}]
        set pad [expr {$sign * ($half - 0.48)}]
        rect metal1 [expr {$strip - 0.115}] [expr {$y + 2.0}] [expr {$strip + 0.115}] [expr {$y + 2.435}]
        rect metal1 [expr {min($strip - 0.115, $pad)}] [expr {$y + 2.205}] [expr {max($strip + 0.115, $pad)}] [expr {$y + 2.435}]
    }

    # VBP gate bar over the 24 active fingers
    set bar [expr {11.5 * $pitch + 0.48}]
    rect metal1 -$bar [expr {$y + 2.205}] $bar [expr {$y + 2.435}]
    via1 -15.2 [expr {$y + 2.19}] -14.94 [expr {$y + 2.45}]

    # drain tracks onto the output straps
    global rfp_x rfn_x
    foreach net {RFP RFN} x [list $rfp_x $rfn_x] {
        track_to $x {*}$track($where($net))
    }
    return [list $vdd_lo $vdd_hi]
}

set vdd1 [source_row $row1 {RFP RFN RFN RFP}]
set vdd2 [source_row $row2 {RFN RFP RFP RFN}]

# VBP lines: row 2 joins row 1 on a strap that leaves at the top edge
rect metal2 -17.05 [expr {$row1 + 2.14}] -14.89 [expr {$row1 + 2.5}]
rect metal2 -17.05 [expr {$row2 + 2.14}] -14.89 [expr {$row2 + 2.5}]
rect metal3 -16.9 [expr {$row2 + 2.1}] -16.3 [expr {$top + 0.4}]
foreach y [list $row1 $row2] {
    via2 -16.75 [expr {$y + 2.18}] -16.45 [expr {$y + 2.46}]
}

# FOLLOWERS
# One W=7 finger per island: A is the probe follower M1, B the reference M2,
# in A B B A between dummies. Every island has its source on the outer strip
# and its GNDL drain on the inner one.
set y $row3
pfet dummy_fl -4.0 $y w 7 l 0.5 nf 1
pfet probe_a1 -2.4 $y w 7 l 0.5 nf 1
pfet ref_b1 -0.8 $y w 7 l 0.5 nf 1
pfet ref_b2 0.8 $y w 7 l 0.5 nf 1
pfet probe_a2 2.4 $y w 7 l 0.5 nf 1
pfet dummy_fr 4.0 $y w 7 l 0.5 nf 1

# RFN runs as far as RFP, so both tracks load their nets alike
set row(RFP) [list [expr {$y + 2.0 - $lane}] [expr {$y + 2.0 + $lane}]]
set row(GNDL) [list [expr {$y - 0.4}] [expr {$y + 0.4}]]
set row(RFN) [list [expr {$y - 2.0 - $lane}] [expr {$y - 2.0 + $lane}]]
foreach {net x} {RFP 3.0 RFN 3.0 GNDL 6.3} {
    lassign $row($net) lo hi
    rect metal2 -$x $lo $x $hi
}

foreach {x net} {
    -4.395 GNDL -3.605 GNDL
    -2.795 RFP -2.005 GNDL
    -1.195 RFN -0.405 GNDL
    0.405 GNDL 1.195 RFN
    2.005 GNDL 2.795 RFP
    3.605 GNDL 4.395 GNDL
} {
    strip_to $x {*}$row($net)
}

# dummies: both strips and the top gate contact on one plate
foreach x {-4.0 4.0} {
    rect metal1 [expr {$x - 0.51}] [expr {$y + 3.5}] [expr {$x + 0.51}] [expr {$y + 3.935}]
}

# GATE TRACKS
# Both gate nets leave from the bottom contacts and drop at the same height
# onto metal4 risers mirrored about the axis. The reference gates join on
# metal1 and turn right; the probe gates join on metal2 over them and turn left.
set pad_lo [expr {$y - 3.935}]
set pad_hi [expr {$y - 3.705}]
set track_lo [expr {$gate_y - 0.15}]
set track_hi [expr {$gate_y + 0.15}]
rect metal1 -1.03 $pad_lo 1.03 $pad_hi
rect metal1 0.57 $track_lo 1.03 $pad_hi
rect metal1 0.57 $track_lo [expr {$gate_x + 0.2}] $track_hi
stack $gate_x $gate_y

foreach x {-2.4 2.4} {
    via1 [expr {$x - 0.13}] [expr {$pad_lo - 0.015}] [expr {$x + 0.13}] [expr {$pad_hi + 0.015}]
}
rect metal2 -2.55 [expr {$pad_lo - 0.065}] 2.55 [expr {$pad_hi + 0.065}]
rect metal2 -2.55 $track_lo -2.25 $pad_hi
rect metal2 [expr {-$gate_x - 0.2}] $track_lo -2.25 $track_hi
stack -$gate_x $gate_y metal2

# output straps to the bottom edge, equal in length, between the MIMs
foreach net {RFP RFN} x [list $rfp_x $rfn_x] {
    rect metal3 [expr {$x - $strap}] [expr {$bottom - 0.4}] [expr {$x + $strap}] [expr {$row1 + 0.3}]
    track_to $x {*}$row($net)
}

# COUPLING CAPACITORS
# The bottom-plate contacts face the cell's sides, so the gate risers land on
# the top plates next to the axis.
set mim_top [expr {$mim_y + 15.805}]
device cap_probe -$mim_x $mim_y 1 sky130_fd_pr__cap_mim_m3_1 w 32 l 32 wmax 32 lmax 32
device cap_ref $mim_x $mim_y 0 sky130_fd_pr__cap_mim_m3_1 w 32 l 32 wmax 32 lmax 32
foreach x [list -$gate_x $gate_x] {
    rect metal4 [expr {$x - 0.2}] [expr {$mim_top - 0.5}] [expr {$x + 0.2}] [expr {$gate_y + 0.16}]
}

# bottom plates to the bottom edge
set edge [expr {$bottom - 0.4}]
set mim_low [expr {$mim_y - 16.2}]
foreach x [list -$mim_x $mim_x] {
    rect metal3 [expr {$x - 0.4}] $edge [expr {$x + 0.4}] [expr {$mim_low + 0.4}]
}

# GATE RESISTORS
# Eight 15 um segments each, in series by metal1 bridges, with both ends at
# the bottom: the inner segment takes the gate, the outer one GNDL.
foreach name {res_probe res_ref} sign {-1 1} {
    set cx [expr {$sign * $res_x}]
    device $name $cx $res_y 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 15 nx 8 guard 1
    set first [expr {$cx - 3.5 * $res_pitch}]
    set upper [list [expr {$res_y + 9.1}] [expr {$res_y + 9.55}]]
    set lower [list [expr {$res_y - 9.55}] [expr {$res_y - 9.1}]]
    for {set k 0} {$k < 7} {incr k} {
        set x1 [expr {$first + $k * $res_pitch - 0.125}]
        set x2 [expr {$first + ($k + 1) * $res_pitch + 0.125}]
        if {$k % 2 == 0} {
            rect metal1 $x1 [lindex $upper 0] $x2 [lindex $upper 1]
        } else {
            rect metal1 $x1 [lindex $lower 0] $x2 [lindex $lower 1]
        }
    }
    set inner [expr {$cx - $sign * 3.5 * $res_pitch}]
    set outer [expr {$cx + $sign * 3.5 * $res_pitch}]
    stack $inner [expr {$res_y - 8.5}]
    rect metal4 [expr {$inner - 0.2}] [expr {$mim_top - 0.5}] [expr {$inner + 0.2}] [expr {$res_y - 8.34}]
    rect metal1 [expr {$outer - 0.125}] -19.65 [expr {$outer + 0.125}] [expr {$res_y - 9.3}]
}

# WELLS AND RINGS
# Inner n-well with its VDD tap ring, a GNDL p-tap ring in the isolated
# p-well, and the deep n-well with its n-well ring. Nothing taps the
# substrate outside the deep n-well, which is the probed node.
at -18.0 -18.5 18.0 3.5
sky130::nwell_draw
at -19.4 -19.9 19.4 4.9
sky130::subconn_guard_draw
at -$side $bottom $side $top
sky130::deep_nwell_draw

# VDD RAIL
# Both n-tap rings tie to a metal1 plate along the top, with a metal2 rail on it.
mcon -17.7 3.415 17.7 3.585
mcon [expr {0.3 - $side}] [expr {$top - 0.055}] [expr {$side - 0.3}] [expr {$top + 0.115}]
rect metal1 -18.3 3.3 18.3 6.8
via1 -18.0 3.5 18.0 6.6
rect metal2 -18.3 3.3 18.3 6.8
foreach x {-17.8 17.8} {
    rect metal3 [expr {$x - 0.3}] [expr {[lindex $vdd2 0] - 0.05}] [expr {$x + 0.3}] 5.3
    foreach y [list [lindex $vdd1 0] [lindex $vdd2 0]] {
        via2 [expr {$x - 0.15}] [expr {$y + 0.1}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    }
    via2 [expr {$x - 0.15}] 4.8 [expr {$x + 0.15}] 5.2
}

# GNDL RAIL
# The p-tap ring and both resistor guard rings tie to GNDL along the bottom
# of the transistors; the follower row joins it on two straps.
mcon -19.1 -19.985 19.1 -19.815
foreach cx [list -$res_x $res_x] {
    mcon [expr {$cx - 3.4}] -19.985 [expr {$cx + 3.4}] -19.815
}
rect metal1 [expr {-$res_x - 3.6}] -20.2 [expr {$res_x + 3.6}] -19.6
via1 -18.5 -20.1 18.5 -19.7
rect metal2 -19.0 -20.3 19.0 -19.5
foreach x {-6.0 6.0} {
    rect metal3 [expr {$x - 0.3}] -20.3 [expr {$x + 0.3}] [expr {$row3 + 0.4}]
    via2 [expr {$x - 0.15}] [expr {$row3 - 0.15}] [expr {$x + 0.15}] [expr {$row3 + 0.15}]
    via2 [expr {$x - 0.15}] -20.05 [expr {$x + 0.15}] -19.75
}

# PORTS
pin VDD 1 metal2 -1.0 5.5 1.0 6.5
pin GNDL 2 metal2 -12.0 -20.3 -10.0 -19.5
pin PSEL 3 metal3 [expr {-$mim_x - 0.4}] $edge [expr {-$mim_x + 0.4}] [expr {$edge + 0.8}]
pin PREF 4 metal3 [expr {$mim_x - 0.4}] $edge [expr {$mim_x + 0.4}] [expr {$edge + 0.8}]
pin VBP 5 metal3 -16.9 [expr {$top - 0.4}] -16.3 [expr {$top + 0.4}]
pin RFP 6 metal3 [expr {$rfp_x - $strap}] $edge [expr {$rfp_x + $strap}] [expr {$edge + 0.8}]
pin RFN 7 metal3 [expr {$rfn_x - $strap}] $edge [expr {$rfn_x + $strap}] [expr {$edge + 0.8}]

select top cell
gds write infollow
quit -noprompt
