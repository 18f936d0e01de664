# kuscap_core layout: the OTRA (kuscap_otra) with its network (kuscap_net) as one cell:
# R1, R2, RZ, RC; Cs, CFP, CFN, CC, CD, CL; the OTRA's transistors (otra.tcl).
# Ports as spice/kuscap.spice's kuscap_core: VDD VSS IB_OTRA VREF CX O REF OD VPO VP VNO VN.
# Three nets are cut into two ports each, so the loop benches can break the loops; the level
# above joins each pair: O (the network: R1, R2_1, CL) and OD (the OTRA's output: M9, M10, RZ),
# pins on neighbouring spines; VP (CFP, MRAP/MRBP, M5's gate) and VPO (M2P, M4P drains), and
# VN (CFN, M6's gate) and VNO (M2N, M4N drains), pins on neighbouring OTRA trunks.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/kuscap_core.tcl      (from the project root; writes build/layout/)
# Floorplan (um): resistor row at the origin, its channel below; a spine of Metal2 wires
# to its right carries every net between blocks; the MIM array right of the spine, the
# loose MIMs above it; the OTRA right of those; a channel of Metal3 tracks along the top
# joins the spines to the OTRA's trunks.

set here [file dirname [info script]]
set out  build/layout
set top  kuscap_core
set nf   4                  ;# units of CFP and of CFN (multiple of 4)
file mkdir $out
crashbackups stop
drc off
cellname create $top
load $top
catch {cellname delete "(UNNAMED)"}
units microns

# ---- painting helpers (um) ----
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc sq {layer x y a} { set h [expr {$a / 2.0}]; rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc via1 {x y} { sq m1 $x $y 0.4; sq m2 $x $y 0.4; sq via1 $x $y 0.2 }
proc via2 {x y} { sq m2 $x $y 0.4; sq m3 $x $y 0.4; sq via2 $x $y 0.2 }
# Via stack at (x, y) from one metal to another (m1..m7; m6 TopMetal1, m7 TopMetal2).
set metals {m1 m2 m3 m4 m5 m6 m7}
array set pad  {m1 0.4 m2 0.4 m3 0.4 m4 0.4 m5 1.0 m6 2.0 m7 2.0}
array set vcut {m1 {via1 0.2} m2 {via2 0.2} m3 {via3 0.2} m4 {via4 0.2} m5 {via5 0.62} m6 {via6 1.9}}
proc stack {x y from to} {
    global metals pad vcut
    set i [lsearch $metals $from]; set j [lsearch $metals $to]
    if {$i > $j} { lassign [list $i $j] j i }
    for {set k $i} {$k < $j} {incr k} {
        set lo [lindex $metals $k]; set hi [lindex $metals [expr {$k + 1}]]
        sq $lo $x $y $pad($lo); sq $hi $x $y $pad($hi)
        sq {*}[lindex $vcut($lo) 0] $x $y [lindex $vcut($lo) 1]
    }
}
# One MIM: mimcap w x h at (x, y), TopVia1 field 0.2u inside, TopMetal1 over it.
proc mim {x y w h} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]
    rect m6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]
}
proc port_label {net layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    select area label
    port make
    select clear
}
# Spine: one vertical Metal2 wire a net, right of the resistor row.
set spine_nets {O OD CX N P PCS XC n17 VREF VP VN VSS}
set ports {CX O OD VREF VSS}       ;# on spines; the rest on the OTRA's trunks
set trunk_ports {VDD IB_OTRA REF VPO VP VNO VN}
set hw(m3) 0.4; set hw(m4) 2.0; set hw(m5) 2.0; set hw(m6) 2.0; set hw(m7) 2.0
proc hwire {net y layer x} {
    # horizontal wire on layer from x to the net's spine, and the stack down to it
    global spine_x spine_y hw
    set xs $spine_x($net); set h [expr {$hw($layer) / 2}]
    rect $layer [expr {min($x, $xs) - $h}] [expr {$y - $h}] [expr {max($x, $xs) + $h}] [expr {$y + $h}]
    stack $xs $y $layer m2
    lappend spine_y($net) $y
}

# ---- resistor row ----
set tapped {n17}                          ;# nodes between abutting units that also leave the row
set lanes {{n11 n12 n13 n14} O OD CX n17 N XC P PCS}
set terms_out {O OD CX n17 N XC P PCS}
source $here/res_array.tcl

set k 0
foreach net $spine_nets { set spine_x($net) [expr {$r_exit + 1.5 + 1.6 * $k}]; incr k }
set spine_x1 [expr {$r_exit + 1.5 + 1.6 * $k}]
foreach net $terms_out { hwire $net $exit_y($net) m3 $r_exit }
# VSS: from the guard ring's right side (Metal1) to its spine, for CD's bottom plate
stack [expr {$gx1 - 0.2}] 150 m1 m3
hwire VSS 150 m3 [expr {$gx1 - 0.2}]

# ---- MIM array and loose MIMs ----
set cap_x [expr {$spine_x1 + 12}]
set cap_y 14
set k 0
foreach net {VN VREF VP} { set cblane($net) [expr {$cap_y - 3 - 4 * $k}]; incr k }
set k 0
foreach net {N PCS P} { set ctlane($net) [expr {$cap_y + 2 * 61.9 - 3 + 4 + 5 * $k}]; incr k }
set loose_y [expr {$cap_y + 2 * 61.9 + 30}]
source $here/cap_array.tcl

# ---- OTRA, top channel, spines, ports ----
source $here/otra.tcl
set top_nets {VSS OD VP P N VN}               ;# nets of both the passives and the OTRA; OD beside
# VSS and VP (driven), not beside P: P and N see the same neighbours (review R14)
set ytc0 [expr {max($ly - 12, $otra_top) + 2.0}]
set k 0
foreach net $top_nets {
    set y [expr {$ytc0 + $k * 0.8}]
    rect m3 [expr {$spine_x($net) - 0.2}] [expr {$y - 0.2}] [expr {$otra_trunk_x($net) + 0.2}] [expr {$y + 0.2}]
    via2 $spine_x($net) $y
    via2 $otra_trunk_x($net) $y
    lappend spine_y($net) $y
    lappend otra_trunk_y($net) $y
    incr k
}
set ytop [expr {$ytc0 + $k * 0.8 + 1.0}]
# X1: CC's top plate on TopMetal1, straight right to its trunk
lassign $x1_label x y
rect m6 $x [expr {$y - 1}] [expr {$otra_trunk_x(X1) + 1}] [expr {$y + 1}]
stack $otra_trunk_x(X1) $y m6 m2
lappend otra_trunk_y(X1) $y
foreach net $spine_nets {
    set ys $spine_y($net)
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} { set y1 $ytop }
    rect m2 [expr {$spine_x($net) - 0.3}] [expr {$y0 - 0.2}] [expr {$spine_x($net) + 0.3}] [expr {$y1 + 0.2}]
    if {$net in $ports} {
        port_label $net m2 [expr {$spine_x($net) - 0.3}] [expr {$y1 - 0.6}] [expr {$spine_x($net) + 0.3}] $y1
    }
}
foreach net $trunk_nets {
    set x $otra_trunk_x($net)
    set ys $otra_trunk_y($net)
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {$net in $trunk_ports} { set y1 $ytop }
    rect m2 [expr {$x - 0.3}] [expr {$y0 - 0.2}] [expr {$x + 0.3}] [expr {$y1 + 0.2}]
    if {$net in $trunk_ports} { port_label $net m2 [expr {$x - 0.3}] [expr {$y1 - 0.6}] [expr {$x + 0.3}] $y1 }
}
port_label VSS m1 [expr {$gx0 + 0.05}] 100 [expr {$gx0 + 0.35}] 101

select top cell
puts "kuscap_core: bbox [box values] um"
gds write $out/$top.raw.gds
cd $out
writeall force
quit -noprompt
