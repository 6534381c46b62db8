load mixer_core
snap internal
box values 0 0 0 0

# HELPERS
# Coordinates are in microns; Magic's internal grid is 5 nm.
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.50
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.50
    square metal4 $x $y 0.50
    square via3 $x $y 0.32
}

proc device {name x y args} {
    set cell [magic::gencell_makecell {*}$args]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# FLOORPLAN
set width 171.0
set height 117.0
set center 57.0
set tail_y 7.0
set rf_y 18.0
set quad_y 24.5
set bleed_y 31.5
set load_y 43.9
set load_offset 4.74
set filter_x 101.0
set segment_pitch 1.48

# DEEP N-WELL AND ITS VDD RING
rect dnwell 0 0 $width $height
foreach {x1 y1 x2 y2} [list -0.5 -0.5 [expr {$width + 0.5}] 1.5 \
        -0.5 [expr {$height - 1.5}] [expr {$width + 0.5}] [expr {$height + 0.5}] \
        -0.5 -0.5 1.5 [expr {$height + 0.5}] \
        [expr {$width - 1.5}] -0.5 [expr {$width + 0.5}] [expr {$height + 0.5}]] {
    rect nwell $x1 $y1 $x2 $y2
}
set ring_inner 0.35
set ring_outer [expr {$ring_inner + 0.5}]
foreach {x1 y1 x2 y2} [list $ring_inner $ring_inner [expr {$width - $ring_inner}] $ring_outer \
        $ring_inner [expr {$height - $ring_outer}] [expr {$width - $ring_inner}] [expr {$height - $ring_inner}] \
        $ring_inner $ring_inner $ring_outer [expr {$height - $ring_inner}] \
        [expr {$width - $ring_outer}] $ring_inner [expr {$width - $ring_inner}] [expr {$height - $ring_inner}]] {
    rect nsd $x1 $y1 $x2 $y2
    set inset 0.165
    rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect nsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# TAIL
# One 80-finger device; its sources run down onto the guard ring, which
# carries GNDL.
set tail_pitch 1.29
device Mt $center $tail_y sky130::sky130_fd_pr__nfet_01v8 w 5 l 1 nf 80 guard 1 botc 0 viagb 100
set tail_left [expr {$center - 40 * $tail_pitch}]
for {set k 0} {$k <= 80} {incr k} {
    set x [expr {$tail_left + $k * $tail_pitch}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$tail_y - 3.1}] [expr {$x + 0.115}] [expr {$tail_y - 2.5}]
    } else {
        via1 $x [expr {$tail_y + 1.2}]
    }
}
rect metal2 [expr {$tail_left - 0.2}] [expr {$tail_y + 1.05}] [expr {$tail_left + 80 * $tail_pitch + 0.2}] [expr {$tail_y + 1.35}]
rect metal1 [expr {$tail_left + 0.2}] [expr {$tail_y + 2.505}] [expr {$tail_left + 80 * $tail_pitch - 0.2}] [expr {$tail_y + 2.735}]

# GNDL rail under the tail, joined to its guard ring
rect metal1 [expr {$tail_left - 1.0}] 2.6 [expr {$tail_left + 80 * $tail_pitch + 1.0}] [expr {$tail_y - 3.05}]

# RF PAIR
# Dummy, M1, M2, M2, M1, dummy: single-finger halves in common centroid.
# Both gate lines leave below the pair, away from the LON line above it. RFP
# drops on metal1 under the RFN line to its own line further down.
set rf_pitch 1.68
set rf_roles {dummy a b b a dummy}
set rfn_line [expr {$rf_y - 3.4}]
set rfp_line [expr {$rf_y - 6.4}]
set rf_x {}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$center + ($i - 2.5) * $rf_pitch}]
    lappend rf_x $x
    set role [lindex $rf_roles $i]
    if {$role eq "dummy"} {
        device Mrd$i $x $rf_y sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.25 nf 1 guard 1 viagt 100
        rect metal1 [expr {$x - 0.385}] [expr {$rf_y + 1.9}] [expr {$x + 0.385}] [expr {$rf_y + 2.8}]
        rect metal1 [expr {$x - 0.145}] [expr {$rf_y - 2.48}] [expr {$x + 0.145}] [expr {$rf_y - 2.16}]
        continue
    }
    device [expr {$role eq "a" ? "M1" : "M2"}]_$i $x $rf_y sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.25 nf 1 guard 1
    via1 [expr {$x - 0.27}] [expr {$rf_y - 1.2}]
    rect metal1 [expr {$x - 0.145}] [expr {$rf_y + 2.16}] [expr {$x + 0.145}] [expr {$rf_y + 2.48}]
    if {$role eq "a"} {
        via1 [expr {$x + 0.27}] $rf_y
        rect metal1 [expr {$x - 0.145}] [expr {$rfp_line - 0.16}] [expr {$x + 0.145}] [expr {$rf_y - 2.16}]
        via1 $x $rfp_line
    } else {
        via1 [expr {$x + 0.27}] [expr {$rf_y + 1.2}]
        via1 $x [expr {$rf_y - 2.325}]
        rect metal2 [expr {$x - 0.16}] [expr {$rfn_line - 0.1}] [expr {$x + 0.16}] [expr {$rf_y - 2.325}]
    }
}
set rf_first [lindex $rf_x 1]
set rf_last [lindex $rf_x 4]
foreach offset {-1.2 0 1.2} {
    rect metal2 [expr {$rf_first - 0.5}] [expr {$rf_y + $offset - 0.15}] [expr {$rf_last + 0.5}] [expr {$rf_y + $offset + 0.15}]
}

# RF gate lines
rect metal2 4.5 [expr {$rfp_line - 0.1}] [expr {$rf_last + 0.16}] [expr {$rfp_line + 0.1}]
rect metal2 4.5 [expr {$rfn_line - 0.1}] [expr {[lindex $rf_x 3] + 0.16}] [expr {$rfn_line + 0.1}]

# GNDL shield between the RF and LO lines, from the GNDL spine
set shield_y [expr {$quad_y - 5.5}]
rect metal2 2.7 [expr {$shield_y - 0.15}] 50.0 [expr {$shield_y + 0.15}]
via2 3.1 $shield_y

# LO QUAD
# Sixteen single-finger quarters in common centroid, so that LOP and LON each
# drive eight quarters of equal gate area and XP and XN each feed eight.
# The tracks are XP, OUTP, OUTN and XN from the bottom, so that the two halves
# of the cell mirror about the row's axis. Every other quarter is flipped, so
# that facing columns of neighbours are two sources of one X net or two
# outputs, and no X column faces an output column.
set quad_pitch 1.58
set quad_roles {dummy 3 4 6 5 5 6 4 3 3 4 6 5 5 6 4 3 dummy}
set quad_track {xp -0.82 outp -0.27 outn 0.27 xn 0.82}
set quad_source {3 xp 4 xp 5 xn 6 xn}
set quad_drain {3 outp 4 outn 5 outn 6 outp}
set lo_line 2.6
set quad_x {}
for {set i 0} {$i < 18} {incr i} {
    set x [expr {$center + ($i - 8.5) * $quad_pitch}]
    lappend quad_x $x
    set role [lindex $quad_roles $i]
    if {$role eq "dummy"} {
        device Mqd$i $x $quad_y sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 1 viagt 100
        rect metal1 [expr {$x - 0.335}] [expr {$quad_y + 0.9}] [expr {$x + 0.335}] [expr {$quad_y + 1.8}]
        rect metal1 [expr {$x - 0.145}] [expr {$quad_y - 1.48}] [expr {$x + 0.145}] [expr {$quad_y - 1.16}]
        continue
    }
    device M${role}_$i $x $quad_y sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 1
    set source_side [expr {$i % 2 == 1 ? 1 : -1}]
    via1 [expr {$x + $source_side * 0.22}] [expr {$quad_y + [dict get $quad_track [dict get $quad_source $role]]}]
    via1 [expr {$x - $source_side * 0.22}] [expr {$quad_y + [dict get $quad_track [dict get $quad_drain $role]]}]
    if {$role == 3 || $role == 5} {
        rect metal1 [expr {$x - 0.145}] [expr {$quad_y + 1.16}] [expr {$x + 0.145}] [expr {$quad_y + $lo_line + 0.16}]
        via1 $x [expr {$quad_y + $lo_line}]
        rect metal1 [expr {$x - 0.145}] [expr {$quad_y - 1.48}] [expr {$x + 0.145}] [expr {$quad_y - 1.16}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$quad_y - $lo_line - 0.16}] [expr {$x + 0.145}] [expr {$quad_y - 1.16}]
        via1 $x [expr {$quad_y - $lo_line}]
        rect metal1 [expr {$x - 0.145}] [expr {$quad_y + 1.16}] [expr {$x + 0.145}] [expr {$quad_y + 1.48}]
    }
}
set quad_first [lindex $quad_x 1]
set quad_last [lindex $quad_x 16]
foreach {net offset} $quad_track {
    rect metal2 [expr {$quad_first - 0.45}] [expr {$quad_y + $offset - 0.15}] [expr {$quad_last + 0.45}] [expr {$quad_y + $offset + 0.15}]
}

# LO gate lines
rect metal2 4.5 [expr {$quad_y + $lo_line - 0.15}] [expr {[lindex $quad_x 16] + 0.16}] [expr {$quad_y + $lo_line + 0.15}]
rect metal2 4.5 [expr {$quad_y - $lo_line - 0.15}] [expr {[lindex $quad_x 15] + 0.16}] [expr {$quad_y - $lo_line + 0.15}]

# BLEEDS
set bleed_pitch 1.29
foreach name {Mb1 Mb2} side {-1 1} {
    set x0 [expr {$center + $side * 5.5}]
    device $name $x0 $bleed_y sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 5 guard 1 topc 0 botc 1 viagt 100
    for {set k 0} {$k <= 5} {incr k} {
        set x [expr {$x0 + ($k - 2.5) * $bleed_pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$bleed_y + 2.0}] [expr {$x + 0.115}] [expr {$bleed_y + 2.6}]
        } else {
            via1 $x [expr {$bleed_y - 0.8}]
        }
    }
    rect metal1 [expr {$x0 - 3.06}] [expr {$bleed_y - 2.255}] [expr {$x0 + 3.06}] [expr {$bleed_y - 2.025}]
    via1 $x0 [expr {$bleed_y - 2.14}]
    rect metal2 [expr {$x0 - 0.16}] [expr {$bleed_y - 3.6}] [expr {$x0 + 0.16}] [expr {$bleed_y - 2.14}]
    set riser [expr {$center + $side * $rf_pitch}]
    if {$side < 0} {
        rect metal2 [expr {$x0 - 3.5}] [expr {$bleed_y - 0.95}] [expr {$riser + 0.2}] [expr {$bleed_y - 0.65}]
    } else {
        rect metal2 [expr {$riser - 0.2}] [expr {$bleed_y - 0.95}] [expr {$x0 + 3.5}] [expr {$bleed_y - 0.65}]
    }
    set vdd_x [expr {$x0 + $side * 3.45}]
    rect metal1 [expr {$vdd_x - 0.15}] [expr {$bleed_y + 2.55}] [expr {$vdd_x + 0.15}] 53.5
}

# RISERS
# TAIL goes down from the RF pair; XP and XN go up through the quad to the
# bleeds, mirrored about the cell's axis.
rect metal3 [expr {$center - 0.2}] [expr {$tail_y + 1.2}] [expr {$center + 0.2}] [expr {$rf_y - 1.2}]
via2 $center [expr {$tail_y + 1.2}]
via2 $center [expr {$rf_y - 1.2}]
foreach side {-1 1} net {xp xn} rf_offset {0 1.2} {
    set x [expr {$center + $side * $rf_pitch}]
    rect metal3 [expr {$x - 0.2}] [expr {$rf_y + $rf_offset}] [expr {$x + 0.2}] [expr {$bleed_y - 0.8}]
    via2 $x [expr {$rf_y + $rf_offset}]
    set track [expr {$quad_y + [dict get $quad_track $net]}]
    via2 $x $track
    # widened to close the notch between this pad and the next source via
    rect metal2 [expr {$x - 0.7}] [expr {$track - 0.19}] [expr {$x + 0.7}] [expr {$track + 0.19}]
    via2 $x [expr {$bleed_y - 0.8}]
}

# LOADS AND IF CAPACITORS
foreach name {Rlp Rln} side {-1 1} net {outp outn} cap {Cip Cin} {
    set x [expr {$center + $side * $load_offset}]
    device $name $x $load_y sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 12 guard 1
    rect metal1 [expr {$x - 0.655}] [expr {$load_y + 7.5}] [expr {$x + 0.655}] 53.5
    via1 $x [expr {$load_y - 7.0}]
    via2 $x [expr {$load_y - 7.0}]
    # Each output riser starts below the XP track, so that it crosses all four
    # tracks as the X risers do and the X-to-output couplings stay equal.
    via2 $x [expr {$quad_y + [dict get $quad_track $net]}]
    rect metal3 [expr {$x - 0.2}] [expr {$quad_y - 1.07}] [expr {$x + 0.2}] 55.7
    via3 $x 55.5
    rect metal4 [expr {$x - 0.2}] 55.5 [expr {$x + 0.2}] 59.5
    device $cap [expr {$center + $side * 21.0}] 76.2 sky130::sky130_fd_pr__cap_mim_m3_1 w 36 l 36 wmax 36 lmax 36
}

# VDD rail
rect metal1 0.5 53.2 [expr {$width - 0.5}] 54.0

# GNDL spine to the IF capacitor bottom plates
rect metal1 2.4 2.6 [expr {$tail_left - 1.0}] 3.95
via1 3.1 3.3
via2 3.1 3.3
rect metal3 2.6 3.1 3.6 76.5
rect metal3 2.6 75.5 17.5 76.5
rect metal3 54.5 70.0 59.5 72.0

# BIAS FILTERS
# Each 200 um resistor is eight 25 um segments in series; the free ends are
# both at the bottom.
proc filter {prefix y} {
    global filter_x segment_pitch
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$filter_x + $j * $segment_pitch}]
        device ${prefix}_$j $x $y sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 guard 1
        if {$j < 7} {
            set next [expr {$x + $segment_pitch}]
            set level [expr {$j % 2 == 0 ? 13.5 : -13.5}]
            rect metal1 [expr {$x - 0.125}] [expr {$y + $level - 0.25}] [expr {$next + 0.125}] [expr {$y + $level + 0.25}]
        }
    }
}
set rfn_y 26.4
set rfp_y 70.4
filter Rfn $rfn_y
filter Rfp $rfp_y
set vbn_x [expr {$filter_x + 7 * $segment_pitch}]

# VBNF to the tail gates and Cfn
via1 $filter_x [expr {$rfn_y - 13.2}]
rect metal2 [expr {$filter_x - 0.16}] [expr {$tail_y + 2.68}] [expr {$filter_x + 0.16}] [expr {$rfn_y - 13.2}]
via1 $filter_x [expr {$tail_y + 2.68}]
via2 $filter_x 11.0
via3 $filter_x 11.0
rect metal4 $filter_x 10.8 120.0 11.2
device Cfn 142.0 31.0 sky130::sky130_fd_pr__cap_mim_m3_1 w 50 l 50 wmax 50 lmax 50
rect metal1 [expr {$tail_left + 80 * $tail_pitch + 1.0}] 2.6 114.4 3.95
via1 114.0 3.3
via2 114.0 3.3
rect metal3 113.8 3.1 117.0 6.5

# VBPF to the bleed gates and Cfp
via1 $filter_x [expr {$rfp_y - 13.2}]
via2 $filter_x [expr {$rfp_y - 13.2}]
rect metal3 [expr {$filter_x - 0.2}] [expr {$rfp_y - 13.2}] [expr {$filter_x + 0.2}] 62.4
rect metal3 $filter_x 62.0 117.0 62.4
rect metal2 [expr {$filter_x - 0.16}] [expr {$bleed_y - 3.6}] [expr {$filter_x + 0.16}] [expr {$rfp_y - 13.2}]
rect metal2 [expr {$center - 5.66}] [expr {$bleed_y - 3.6}] [expr {$filter_x + 0.16}] [expr {$bleed_y - 3.3}]
device Cfp 142.0 87.0 sky130::sky130_fd_pr__cap_mim_m3_1 w 50 l 50 wmax 50 lmax 50
rect metal1 129.8 114.5 130.2 [expr {$height - 0.5}]
via1 130.0 114.7
via2 130.0 114.7
via3 130.0 114.7
rect metal4 129.8 111.5 130.2 114.9

# PORTS
pin VDD metal1 5.0 53.3 7.0 53.9
pin GNDL metal1 5.0 2.8 7.0 3.6
pin RFP metal2 4.5 [expr {$rfp_line - 0.1}] 5.5 [expr {$rfp_line + 0.1}]
pin RFN metal2 4.5 [expr {$rfn_line - 0.1}] 5.5 [expr {$rfn_line + 0.1}]
pin LOP metal2 4.5 [expr {$quad_y + $lo_line - 0.15}] 5.5 [expr {$quad_y + $lo_line + 0.15}]
pin LON metal2 4.5 [expr {$quad_y - $lo_line - 0.15}] 5.5 [expr {$quad_y - $lo_line + 0.15}]
pin VBN metal1 [expr {$vbn_x - 0.125}] [expr {$rfn_y - 14.0}] [expr {$vbn_x + 0.125}] [expr {$rfn_y - 13.0}]
pin VBP metal1 [expr {$vbn_x - 0.125}] [expr {$rfp_y - 14.0}] [expr {$vbn_x + 0.125}] [expr {$rfp_y - 13.0}]
pin OUTP metal3 [expr {$center - $load_offset - 0.2}] 45.0 [expr {$center - $load_offset + 0.2}] 46.0
pin OUTN metal3 [expr {$center + $load_offset - 0.2}] 45.0 [expr {$center + $load_offset + 0.2}] 46.0

# OUTPUT
select top cell
gds write mixer_core.gds
quit -noprompt
