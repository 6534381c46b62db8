* Substrate segment model from two injection taps through two guard rings to the probe taps and the deep n-well

* FLOOR PLAN
* The monitor's deep n-well is 150 um square, and TAP0 sits 10 um off its
* edge. INJ1 is a 40 um square tap 10 um inside the inner ring, with TAP3 in
* that gap. The outer ring runs 20 um outside the inner one, with TAP1
* midway, and 30 um from TAP0. INJ0 is a 100 um by 10 um tap between two
* strips of substrate ties 10 um off its sides, its free end 40 um from TAP0
* and TAP2 5 um off that end. Rings and tie strips are 5 um wide, and every
* probe tap is 3 um square.

* SEGMENTS
* Segments follow A Substrate Modeling Methodology, section 4, and stay
* resistive because that holds to about 10 GHz. The p-well is 3.8 kohm/sq,
* the kit's value for its p-well resistor, which is what the top 26 um of the
* 10 ohm-cm bulk would give. At gaps of tens of um the bulk below therefore
* carries a fair share, so each segment is the well across the gap in
* parallel with the bulk under it. The bulk share comes from the conformal
* map of two coplanar strips on a half-space, as 300 um of bulk is deep next
* to these gaps. No segment passes beneath a ring, as in the paper, so the
* couplings behind the rings are lower bounds. The die attach is taken as
* insulating, so nothing returns through the back of the die.
.subckt substrate inj0 inj1 tap0 tap1 tap2 tap3 sub gnd

* INJ0 AND ITS TIES
rinj0_ties inj0 ties 150               ; both sides, 10 um along 100 um each, well 191 ohm and bulk 710 ohm
rinj0_end inj0 inj0_end 1k             ; 5 um from the 10 um end of INJ0 to TAP2, fanning out
rinj0_end_ties inj0_end ties 1k        ; TAP2 to the ends of both tie strips, about 16 um away
rinj0_end_edge inj0_end edge 1.2k      ; 40 um of open well from TAP2 to TAP0, half-disc spreading
rties_edge ties edge 600               ; ends and outer sides of both tie strips, 40 to 100 um from TAP0

* MONITOR EDGE AND DEEP N-WELL
redge_sub edge sub 290                 ; rho/4a for a disc of the deep n-well's area, a = 85 um
redge_outer edge ring_outer 580        ; 30 um from TAP0 to the outer ring's 120 um side, well 950 ohm and bulk 1.5 kohm

* GUARD RINGS AND INJ1
router_gap ring_outer ring_gap 75      ; half of the 20 um between the rings along their 360 um mean perimeter
rinner_gap ring_gap ring_inner 75
rinner_inj1 ring_inner inj1_gap 73     ; half of the 10 um from INJ1 to the inner ring along 200 um, well 191 ohm and bulk 630 ohm
rinj1_gap inj1_gap inj1 73

* PROBE TAPS
* Each 3 um tap spreads into the well out to the middle of its gap or to
* about 10 um in open well, Rs/2pi ln(r/1.7 um).
rtap0 tap0 edge 1k
rtap1 tap1 ring_gap 1k
rtap2 tap2 inj0_end 1k
rtap3 tap3 inj1_gap 650

* GROUND RETURNS
* One bond wire each from the rings and from the ties, with the ring or
* strip metal and its route to the pad.
rinner_return ring_inner inner_wire 0.5
linner_return inner_wire gnd 1n
router_return ring_outer outer_wire 0.5
louter_return outer_wire gnd 1n
rties_return ties ties_wire 0.5
lties_return ties_wire gnd 1n
.ends substrate
