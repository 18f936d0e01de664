# Resistor array of kuscap_core: R1, R2, RZ and RC as one row of identical rhigh segments.
# Sourced by kuscap_core.tcl, which sets the helpers (rect, via1, via2) and the channel's
# nets: tapped (shared nodes that also leave the row), lanes, terms_out.
#
# Segment: rhigh w=0.5u l=308.85u, straight, drawn by the kit's Magic generator.
#   R unit (6 MOhm) = 6 segments (l=1853.1u), RZ = 4 (1235.4u), RC = 2 (617.7u): every
#   resistor is a whole number of equal segments, so all see the same etch and the same
#   neighbours, and LVS merges each chain back to the schematic's l (within 0.03 %).
#   Segments of a unit are joined in a serpentine by Metal1: top strap after even j,
#   bottom strap after odd j, so both ends of every unit are at the bottom.
# Matching (the ratio R2/R1 sets the emulated capacitance):
#   29 units in a row; R1's four units sit at u = 11 13 15 17 around the centre u = 14,
#   so R1's centroid is the centre of the 29 units, and R2's 25 units fill the other places
#   symmetrically: both centroids coincide and a linear gradient cancels in R2/R1.
#   R2 runs left to right (u1 at the left end), so consecutive units abut and join at
#   the bottom by one strap; the four jumps over an R1 unit go through the channel.
#   Two dummy segments at each end (shorted, tied to the guard) give the end segments
#   the same neighbours as the inner ones. A p+ guard ring (VSS) ties the bodies' substrate.

set seg_l   308.85   ;# um, one segment
set seg_p   0.98     ;# segment pitch (generator: 0.5 poly + 0.48 space)
set nd      2        ;# dummy segments at each end

# Units in array order: name segments net_a net_b (a: bottom of the first segment,
# b: bottom of the last). R2 unit i runs n(i-1) -> n(i), n0 = O, n25 = N.
set units [list [list D $nd VSS VSS] [list RZ 4 XC OD]]   ;# RZ's O end is the OTRA's output, OD
set r2 0
for {set u 0} {$u < 29} {incr u} {
    if {$u in {11 13 15 17}} {
        lappend units [list R1_$u 6 CX O]
    } else {
        incr r2
        set a [expr {$r2 == 1 ? "O" : "n[expr {$r2 - 1}]"}]
        set b [expr {$r2 == 25 ? "N" : "n$r2"}]
        lappend units [list R2_$r2 6 $a $b]
    }
}
lappend units [list RC 2 P PCS] [list D $nd VSS VSS]

set nseg 0
foreach u $units { incr nseg [lindex $u 1] }
proc xs {s} { global seg_p; expr {0.25 + $s * $seg_p} }   ;# centre of segment s

# The segments: one generator cell, its bodies from y=0 to y=seg_l.
box values 0 -0.43 0 -0.43
magic::gencell sg13g2::rhigh rarray w 0.5 l $seg_l nx $nseg m 1 guard 0 bar 0 vias 0 doports 0

# Metal1 head of segment s: x +-0.23, y 0.095..0.385 beyond the body at each end.
proc strap {s top} {
    global seg_l
    set y [expr {$top ? $seg_l + 0.095 : -0.385}]
    rect m1 [expr {[xs $s] - 0.23}] $y [expr {[xs [expr {$s + 1}]] + 0.23}] [expr {$y + 0.29}]
}

# Walk the units: straps inside each unit, a strap between abutting units that share a
# node, and a terminal (for the channel) wherever a node leaves the array.
set s 0
set prev {}
set terms {}   ;# {net x}
foreach u $units {
    lassign $u name n a b
    for {set j 0} {$j < $n - 1} {incr j} { strap [expr {$s + $j}] [expr {$j % 2 == 0}] }
    if {$prev ne {} && [lindex $prev 3] eq $a && $a ne "VSS"} {
        strap [expr {$s - 1}] 0
        if {$a in $tapped} { lappend terms [list $a [expr {([xs $s] + [xs [expr {$s - 1}]]) / 2}]] }
    } else {
        if {$a ne "VSS"} { lappend terms [list $a [xs $s]] }
        if {$prev ne {} && [lindex $prev 3] ne "VSS"} { lappend terms [list [lindex $prev 3] [xs [expr {$s - 1}]]] }
    }
    set prev $u
    incr s $n
}

# Dummies: both heads of each end pair strapped to the guard ring (shorted, on VSS).
set gx0 [expr {[xs 0] - 1.9}]            ;# guard ring, outer edges
set gx1 [expr {[xs [expr {$nseg - 1}]] + 1.9}]
set gy0 -1.9
set gy1 [expr {$seg_l + 1.9}]
foreach side {0 1} {
    set y [expr {$side ? $seg_l + 0.095 : -0.385}]
    rect m1 [expr {$gx0 + 0.2}] $y [expr {[xs [expr {$nd - 1}]] + 0.23}] [expr {$y + 0.29}]
    rect m1 [expr {[xs [expr {$nseg - $nd}]] - 0.23}] $y [expr {$gx1 - 0.2}] [expr {$y + 0.29}]
}
# Guard ring: p+ tap 0.4u wide, 1.2u clear of the resistors' pSD.
foreach {x0 y0 x1 y1} [list $gx0 $gy0 $gx1 [expr {$gy0 + 0.4}]  $gx0 [expr {$gy1 - 0.4}] $gx1 $gy1 \
                            $gx0 $gy0 [expr {$gx0 + 0.4}] $gy1  [expr {$gx1 - 0.4}] $gy0 $gx1 $gy1] {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
foreach {x0 y0 x1 y1} [list $gx0 $gy0 $gx1 [expr {$gy0 + 0.4}]  $gx0 [expr {$gy1 - 0.4}] $gx1 $gy1 \
                            $gx0 $gy0 [expr {$gx0 + 0.4}] $gy1  [expr {$gx1 - 0.4}] $gy0 $gx1 $gy1] {
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Channel under the array: each terminal drops on Metal2 to its net's Metal3 lane.
# Lanes in order from the array down; the jumpers n11..n14 share one lane.
set lane_p 0.9
set lane_y0 [expr {$gy0 - 1.0}]
set r_exit [expr {$gx1 + 2.0}]          ;# lanes of nets that leave end here (right side)
set k 0
foreach group $lanes {
    set y [expr {$lane_y0 - $k * $lane_p}]
    set lane_y($group) $y
    foreach net $group { set lane_of($net) $y }
    incr k
}
foreach t $terms {
    lassign $t net x
    set y $lane_of($net)
    rect m1 [expr {$x - 0.23}] -1.0 [expr {$x + 0.23}] -0.095
    via1 $x -0.75
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] -0.6
    via2 $x $y
    lappend lane_x($net) $x
}
foreach net [array names lane_x] {
    set xl [tcl::mathfunc::min {*}$lane_x($net)]
    set xr [tcl::mathfunc::max {*}$lane_x($net)]
    if {$net in $terms_out} { set xr $r_exit }
    rect m3 [expr {$xl - 0.2}] [expr {$lane_of($net) - 0.2}] [expr {$xr + 0.2}] [expr {$lane_of($net) + 0.2}]
    set exit_y($net) $lane_of($net)
}
set res_bbox [list $gx0 [expr {$lane_y0 - $k * $lane_p}] $r_exit $gy1]
