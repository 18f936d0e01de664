# Matched MIM array of kuscap_core: Cs (PCS/VREF), CFP (P/VP), CFN (N/VN); and the loose
# capacitors CD, CL, CC. Sourced by kuscap_core.tcl (needs rect, mim, stack, hwire).
#
# Unit: cap_cmim 57.7u x 57.7u (5.0 pF). Metal5 is the bottom plate (0.6u beyond MIM),
# TopMetal1 the top plate over TopVia1; the schematic names the top plate first.
# Matching: Ceq = Cs (R2/R1) (CFN/CFP), so CFN against CFP is the core's second matched
#   ratio (beside R2/R1); Cs's absolute value sets Ceq (it is not matched to anything, and
#   shares the array so that its gradient is the same). Units stand in 2-row columns, one group to a column, mirrored
#   about the centre: N.. S P.. | ..P S ..N. Every group is symmetric about the array's
#   centre (common centroid in x; both rows in y), so a linear gradient cancels in any
#   ratio. Each unit has neighbours left and right, one above or below and one free edge;
#   a dummy MIM strip (shorted, on VSS) at each end gives the end columns the same left/right
#   neighbour at the same 4.2u spacing.
# nf (units of CFP and of CFN) must be a multiple of 4; Cs is 4 units.

set cu   57.7                        ;# unit side
set cenc 0.6                         ;# Metal5 beyond MIM (MIM.c)
set cgap 3.0                         ;# between Metal5 plates
set cpit [expr {$cu + 2 * $cenc + $cgap}]
set half {}
for {set i 0} {$i < $nf / 4} {incr i} { lappend half N }
lappend half S
for {set i 0} {$i < $nf / 4} {incr i} { lappend half P }
set cols [concat $half [lreverse $half]]
array set ctop {N N S PCS P P}
array set cbot {N VN S VREF P VP}

set cx0 $cap_x                       ;# lower-left of the first column's Metal5
set cy0 $cap_y
set ncol [llength $cols]
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$cx0 + $c * $cpit}]
    foreach r {0 1} { mim [expr {$x + $cenc}] [expr {$cy0 + $r * $cpit + $cenc}] $cu $cu }
    # one Metal5 plate and a TopMetal1 bridge for the column's two units
    rect m5 $x $cy0 [expr {$x + $cu + 2 * $cenc}] [expr {$cy0 + $cpit + $cu + 2 * $cenc}]
    rect m6 [expr {$x + 20}] [expr {$cy0 + $cu}] [expr {$x + $cu - 20}] [expr {$cy0 + $cpit + 2}]
    # a neighbour of the same group: join plates across the gap
    if {$c > 0 && [lindex $cols $c] eq [lindex $cols [expr {$c - 1}]]} {
        rect m5 [expr {$x - $cgap - 0.1}] $cy0 [expr {$x + 0.1}] [expr {$cy0 + $cpit + $cu + 2 * $cenc}]
        foreach r {0 1} {
            set y [expr {$cy0 + $r * $cpit + 20}]
            rect m6 [expr {$x - $cgap - $cenc - 1}] $y [expr {$x + $cenc + 1}] [expr {$y + $cu - 40}]
        }
    } else {
        # first column of a run: TopMetal1 up to the group's top lane, Metal5 down to its bottom lane
        set g [lindex $cols $c]
        set xm [expr {$x + $cu / 2 + $cenc}]
        lappend top_stub($g) $xm
        rect m6 [expr {$xm - 1.0}] [expr {$cy0 + $cpit + $cu}] [expr {$xm + 1.0}] $ctlane($ctop($g))
        stack $xm $ctlane($ctop($g)) m6 m7
        lappend bot_stub($g) $xm
        rect m5 [expr {$xm - 1.0}] $cblane($cbot($g)) [expr {$xm + 1.0}] [expr {$cy0 + 1}]
        stack $xm $cblane($cbot($g)) m5 m4
    }
}
# lanes: TopMetal2 above (tops), Metal4 below (bottoms), to the spine on the left
foreach g {N S P} {
    hwire $ctop($g) $ctlane($ctop($g)) m7 [expr {[tcl::mathfunc::max {*}$top_stub($g)] + 1.0}]
    hwire $cbot($g) $cblane($cbot($g)) m4 [expr {[tcl::mathfunc::max {*}$bot_stub($g)] + 1.0}]
}
# dummy strips, 4u wide, at the ends of the rows: TopMetal1 tied to their own Metal5, and
# both to VSS by a Metal4 lane under the bottom lanes
set sh [expr {$cpit + $cu}]
set vss_lane [expr {$cap_y - 3 - 4 * 3}]
foreach x [list [expr {$cx0 - $cgap - $cenc - 4}] [expr {$cx0 + $ncol * $cpit + $cenc}]] {
    mim $x [expr {$cy0 + $cenc}] 4 $sh
    rect m5 [expr {$x - $cenc}] $cy0 [expr {$x + 4 + $cenc}] [expr {$cy0 + $sh + 2 * $cenc + 3}]
    rect m6 [expr {$x + 0.2}] [expr {$cy0 + $sh}] [expr {$x + 3.8}] [expr {$cy0 + $sh + 2 * $cenc + 3}]
    stack [expr {$x + 2}] [expr {$cy0 + $sh + 2 * $cenc + 1.6}] m6 m5
    rect m5 [expr {$x + 1}] [expr {$vss_lane - 1}] [expr {$x + 3}] [expr {$cy0 + 1}]
    stack [expr {$x + 2}] $vss_lane m5 m4
}
hwire VSS $vss_lane m4 [expr {$x + 3}]
set cap_x1 [expr {$cx0 + $ncol * $cpit + 4 + 2 * $cenc}]

# Loose caps in a column above the array, each wired straight left to the spine:
# name, top plate net, bottom plate net, side.
set lx [expr {$cx0 + 10}]
set ly $loose_y
foreach {name tn bn side} {CC X1 XC 57.7  CD P VSS 38.1  CL n17 O 32.4} {
    mim [expr {$lx + $cenc}] [expr {$ly + $cenc}] $side $side
    rect m5 $lx $ly [expr {$lx + $side + 2 * $cenc}] [expr {$ly + $side + 2 * $cenc}]
    # top: TopMetal1 tab to the left, at 3/4 height; bottom: Metal5 tab, 1/4 height
    set yt [expr {$ly + 0.75 * $side}]
    set yb [expr {$ly + 0.25 * $side}]
    if {$tn ne "X1"} {
        rect m6 [expr {$lx - 4}] [expr {$yt - 1}] [expr {$lx + 10}] [expr {$yt + 1}]
        hwire $tn $yt m6 [expr {$lx - 4}]
    } else {
        set x1_label [list [expr {$lx + $side / 2}] [expr {$ly + $side / 2}]]
    }
    rect m5 [expr {$lx - 4}] [expr {$yb - 1}] [expr {$lx + 0.1}] [expr {$yb + 1}]
    hwire $bn $yb m5 [expr {$lx - 4}]
    set ly [expr {$ly + $side + 2 * $cenc + 12}]
}
