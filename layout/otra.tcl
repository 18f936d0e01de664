# The OTRA's transistors in kuscap_core, right of the loose MIMs. Sourced by kuscap_core.tcl
# (needs rect, sq, via1, via2, stack); sets otra_trunk_x, otra_trunk_y for the top channel.
#
# Devices: the kit's Magic generators sg13_hv_pmos/nmos, sizes as cells/kuscap_otra.sch
#   (w is per finger), each in its own guard ring: n+ in the PMOS's own n-well (its bulk
#   net), p+ on the substrate (VSS) for NMOS. Gate contacts (Metal1) on top and bottom; the top one is used.
#   The start-up timer's capacitor CT is a MIM drawn in its row like a device (type m).
# Floorplan: four rows, each split about a vertical channel at x = otra_xc; the P port's
#   devices left, the N port's right, drawn alike and mirrored, so P and N (and VP, VN) see
#   the same wiring. Devices are listed from the channel outward; columns (source/drain) and
#   fingers likewise.
# Matching:
#   M1/M2 (each port): two rows of 8 units of 2 fingers sharing a drain, A B B A B A A B
#     outward over its complement B A A B A B B A: common centroid in each row's pair of
#     halves and across the two rows; each device has one end of each row.
#   M3/M4 (each port): 2 single fingers a row, A B over B A about the common source:
#     a 2 x 2 common centroid (L = 40u is too long for four fingers in one row).
#   M5/M6: the same A B B A B A A B in each half, mirrored: common centroid over 16 units;
#     a dummy finger (gate and both sides on CSG: shorted) at each end of each half.
#   M7/M8, MTP/MTN, MB0/MB1: mirror images about the channel, next to it.
# Wiring (explicit straps): each gate contact rises on Metal2 to its net's Metal3 track
#   above the row; each source/drain strip and guard ring drops on Metal2 to its net's
#   track below; one track per net and row, ending on the net's Metal2 trunk in the channel.

set pc_add 0.38          ;# column pitch = l + 0.38 (generator: contact and gate spacing)
set dev_gap 3.0          ;# between device footprints (n-wells of different nets)
set trk_p 0.8            ;# Metal3 track pitch
set trunk_p 1.2          ;# Metal2 trunk pitch in the channel
set otra_xc 440.0
set otra_top 400.0        ;# 23 um above note 34's 377: the reset's timer row (design note 37) keeps the rows clear of the MIM array
# channel order: P side's nets, shared ones, N side's mirrored
# (P's and N's neighbours are GR and GP, both static levels a replica's Vsg below REF; the
# reset's T, Y, RB, UB and G are static once the reset is over)
set trunk_nets {D1P CSP VPO VP MXP P GR TA1 T Y D5 VDD IB_OTRA NB REF CSG VSS OD X1 RB UB G GP N MXN VN VNO CSN D1N}
set k 0
set nt [llength $trunk_nets]
foreach net $trunk_nets {
    set otra_trunk_x($net) [expr {$otra_xc + ($k - ($nt - 1) / 2.0) * $trunk_p}]
    incr k
}
set chan_half [expr {$nt * $trunk_p / 2.0 + 1.0}]

# Pattern of 2-finger units (A/B) as columns and gates; dum: gate net of one dummy finger
# at each end (both its sides on the source), or "".
proc pairs {pat s dA gA dB gB {dum ""}} {
    set cols [list $s]; set gates {}
    if {$dum ne ""} { lappend cols $s; lappend gates $dum }
    foreach u [split $pat ""] {
        if {$u eq "A"} { lappend cols $dA $s; lappend gates $gA $gA } else { lappend cols $dB $s; lappend gates $gB $gB }
    }
    if {$dum ne ""} { lappend cols $s; lappend gates $dum }
    list $cols $gates
}
# Device spec: name type(p/n) w l bulk cols gates (nf = number of gates)
proc mosdev {name t w l bulk cols gates} { list $name $t $w $l $bulk $cols $gates }

set pat ABBABAAB
set patc BAABABBA
foreach s {P N} {
    # the pair in two rows of 30u fingers (a 60u finger leaves its middle more than 20 um
    # from the ring's well tie: latch-up rule LU.a); the second row's pattern is the
    # first's complement, so the two rows together are a common centroid again
    set paira($s) [mosdev M1${s}_M2${s}a p 30 8 CS$s {*}[pairs $pat CS$s D1$s REF V${s}O $s]]
    set pairb($s) [mosdev M1${s}_M2${s}b p 30 8 CS$s {*}[pairs $patc CS$s D1$s REF V${s}O $s]]
    # the mirror in two rows, A B over B A about their common source: common centroid
    set mira($s) [mosdev M3${s}_M4${s}a n 8 40 VSS [list D1$s VSS V${s}O] [list D1$s D1$s]]
    set mirb($s) [mosdev M3${s}_M4${s}b n 8 40 VSS [list V${s}O VSS D1$s] [list D1$s D1$s]]
}
# Ten-finger diodes of the DC path's generator: columns alternate source and drain
proc fing10 {s d} { set c {}; for {set k 0} {$k < 5} {incr k} { lappend c $s $d }; lappend c $s }
set rows [list \
  [list \
    [list [mosdev MQAP p 1 10 VP {P MXP} GP] [mosdev MQBP p 1 10 VP {VP MXP} GP] [mosdev MSP p 1 4 VP {P VP} G]] \
    [list [mosdev MQAN p 1 10 VN {N MXN} GP] [mosdev MQBN p 1 10 VN {VN MXN} GP] [mosdev MSN p 1 4 VN {N VN} G]]] \
  [list \
    [list [mosdev MLUA p 1 4 UA {VSS UA} REF] [mosdev MLUB p 10 4 UA [fing10 UA UB] [lrepeat 10 UB]] \
          [mosdev MLUC p 10 4 UB [fing10 UB GP] [lrepeat 10 GP]]] \
    [list [mosdev MLUS p 2 20 VDD {VDD UA} IB_OTRA] [mosdev MLUF n 1 20 VSS {VSS GP} NB] \
          [mosdev MGR p 1 4 REF {REF GR} GR] [mosdev MIR n 1 8 VSS {VSS GR} TA1]]] \
  [list \
    [list [mosdev MTA p 1 20 VDD {VDD TA1} IB_OTRA] [mosdev MTB n 16 1 VSS {VSS TA1} TA1] \
          [mosdev MTC n 1 96 VSS {VSS T} TA1]] \
    [list [mosdev MI1P p 1 20 VDD {VDD Y} T] [mosdev MI1N n 1 20 VSS {VSS Y} T] \
          [mosdev MI2P p 1 10 VDD {VDD RB} Y] [mosdev MI2N n 1 10 VSS {VSS RB} Y] \
          [mosdev MGP n 1 4 VSS {GR G} RB] [mosdev MGK p 1 4 VDD {VDD G} RB] [mosdev CT m 21 60 VDD {VDD} T]]] \
  [list \
    [list [mosdev M7 p 2 8 VDD {VDD D5} D5] [mosdev MTP p 5 4 VDD {VDD CSP VDD CSP VDD} {IB_OTRA IB_OTRA IB_OTRA IB_OTRA}] \
          [mosdev MB0 p 5 4 VDD {VDD IB_OTRA} IB_OTRA] \
          [mosdev MRAP p 4 1 VP {MXP VP} VP] [mosdev MRBP p 4 1 VP {VP MXP} MXP] \
          [mosdev MRCP p 4 1 VP {P MXP} MXP] [mosdev MRDP p 4 1 VP {MXP P} P]] \
    [list [mosdev M8 p 2 8 VDD {VDD X1} D5] [mosdev MTN p 5 4 VDD {VDD CSN VDD CSN VDD} {IB_OTRA IB_OTRA IB_OTRA IB_OTRA}] \
          [mosdev MB1 p 5 4 VDD {VDD NB} IB_OTRA] [mosdev M9 p 8 4 VDD {VDD OD VDD} {X1 X1}] \
          [mosdev MRAN p 4 1 VN {MXN VN} VN] [mosdev MRBN p 4 1 VN {VN MXN} MXN] \
          [mosdev MRCN p 4 1 VN {N MXN} MXN] [mosdev MRDN p 4 1 VN {MXN N} N]]] \
  [list [list $paira(P)] [list $paira(N)]] \
  [list [list $pairb(P)] [list $pairb(N)]] \
  [list [list $mira(P)] [list $mira(N)]] \
  [list [list $mirb(P)] [list $mirb(N)]] \
  [list \
    [list [mosdev M5_M6a n 10 4 VSS {*}[pairs $pat CSG D5 VP X1 VN CSG]] \
          [mosdev MTG n 3 4 VSS {CSG VSS} NB] [mosdev MB2 n 5 4 VSS {VSS NB} NB]] \
    [list [mosdev M5_M6b n 10 4 VSS {*}[pairs $pat CSG D5 VP X1 VN CSG]] \
          [mosdev M10 n 7.5 4 VSS {VSS OD} NB]]]]

# Draw one device centred at (x, y), s = -1 (left of the channel) or +1; append its
# terminals {net x y kind} to the caller's list (kind: g above, d below).
proc otra_dev {spec x y s} {
    global pc_add cenc
    upvar terms terms
    lassign $spec name t w l bulk cols gates
    if {$t eq "m"} {
        # a MIM l wide and w - 6 high centred at (x, y) (w is the height the row gives it):
        # top plate (TopMetal1) = the gate net, a tab up to a stack to Metal2 (the track
        # above); Metal5 bottom plate = the bulk net, a tab down to a stack (the track below)
        set hx [expr {$l / 2.0}]; set hy [expr {($w - 6.0) / 2.0}]
        mim [expr {$x - $hx}] [expr {$y - $hy}] $l [expr {2 * $hy}]
        rect m5 [expr {$x - $hx - $cenc}] [expr {$y - $hy - $cenc}] [expr {$x + $hx + $cenc}] [expr {$y + $hy + $cenc}]
        set yt [expr {$y + $hy + $cenc + 1.6}]
        rect m6 [expr {$x - 1.0}] [expr {$y + $hy - 1.0}] [expr {$x + 1.0}] $yt
        stack $x $yt m6 m2
        lappend terms [list [lindex $gates 0] $x $yt g]
        set yb [expr {$y - $hy - $cenc - 1.2}]
        rect m5 [expr {$x - 1.0}] $yb [expr {$x + 1.0}] [expr {$y - $hy}]
        stack $x $yb m5 m2
        lappend terms [list $bulk $x $yb d]
        return
    }
    set nf [llength $gates]
    set pc [expr {$l + $pc_add}]
    set gen [expr {$t eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set rx [expr {$nf * $pc / 2 + 0.51}]; set ry [expr {$w / 2.0 + 0.495}]   ;# guard ring's Metal1 centre line
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name w $w l $l nf $nf guard 1 conn_gates 0 viagate 0 doports 0
    # centre it at (x, y): its bounding box (the ring's well or thick oxide) is symmetric
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2}]um [expr {$y - ($y1 - $y0) / 2}]um
    select clear
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terms [list [lindex $cols $k] [expr {$x + $s * ($k - $nf / 2.0) * $pc}] [expr {$y - $w / 2.0 + 0.2}] d]
    }
    # gate: a via on the top contact bar (Metal1 only), 0.22 over the active area
    for {set f 0} {$f < $nf} {incr f} {
        set xg [expr {$x + $s * ($f + 0.5 - $nf / 2.0) * $pc}]
        set yg [expr {$y + $w / 2.0 + 0.22}]
        rect m1 [expr {$xg - 0.145}] [expr {$yg - 0.105}] [expr {$xg + 0.145}] [expr {$yg + 0.105}]
        sq via1 $xg $yg 0.2
        rect m2 [expr {$xg - 0.1}] [expr {$yg - 0.15}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
        lappend terms [list [lindex $gates $f] $xg $yg g]
    }
    # guard ring: a via on its outer lower corner
    set bx [expr {$x + $s * ($rx + 0.1)}]; set by [expr {$y - $ry - 0.1}]
    via1 $bx $by
    lappend terms [list $bulk $bx $by d]
}
proc halfw {spec} {
    global pc_add cenc
    if {[lindex $spec 1] eq "m"} { return [expr {[lindex $spec 3] / 2.0 + $cenc + 1.28}] }
    expr {[llength [lindex $spec 6]] * ([lindex $spec 3] + $pc_add) / 2 + 1.28}
}

set ycur $otra_top
foreach row $rows {
    # x of every device, then the nets above and below
    set placed {}
    set hz 0
    foreach side {0 1} s {-1 1} {
        set xe [expr {$otra_xc + $s * ($chan_half + 1.0)}]
        foreach spec [lindex $row $side] {
            set hwd [halfw $spec]
            set x [expr {$xe + $s * $hwd}]
            lappend placed [list $spec $x $s]
            set xe [expr {$x + $s * ($hwd + $dev_gap)}]
            set hz [expr {max($hz, [lindex $spec 2] / 2.0 + 1.3)}]
        }
    }
    set above {}; set below {}
    foreach p $placed {
        lassign [lindex $p 0] name t w l bulk cols gates
        foreach n $gates { if {$n ni $above} { lappend above $n } }
        foreach n [concat $cols [list $bulk]] { if {$n ni $below} { lappend below $n } }
    }
    set y [expr {$ycur - $hz - 0.8 - [llength $above] * $trk_p}]
    set terms {}
    foreach p $placed { otra_dev [lindex $p 0] [lindex $p 1] $y [lindex $p 2] }
    set k 0
    foreach n $above { set ty($n,g) [expr {$y + $hz + 0.6 + $k * $trk_p}]; incr k }
    set k 0
    foreach n $below { set ty($n,d) [expr {$y - $hz - 0.6 - $k * $trk_p}]; incr k }
    # stubs from the terminals to their tracks, then the tracks to the trunks
    array unset tx
    foreach tm $terms {
        lassign $tm net x y0 kind
        set yt $ty($net,$kind)
        rect m2 [expr {$x - 0.1}] [expr {min($y0, $yt)}] [expr {$x + 0.1}] [expr {max($y0, $yt)}]
        via2 $x $yt
        lappend tx($net,$kind) $x
    }
    foreach key [array names tx] {
        lassign [split $key ,] net kind
        set xs $tx($key)
        set yt $ty($key)
        if {[info exists otra_trunk_x($net)]} {
            lappend xs $otra_trunk_x($net)
            via2 $otra_trunk_x($net) $yt
            lappend otra_trunk_y($net) $yt
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.2}]
    }
    set ycur [expr {$y - $hz - 0.6 - [llength $below] * $trk_p - 2.0}]
}
set otra_bottom $ycur
puts "otra: top $otra_top bottom $otra_bottom"
