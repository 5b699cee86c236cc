# bootstrap_switch: the bootstrapped input switch of one side (xschem/bootstrap_switch.sch), drawn.
#
# Floor plan (um, y up; the bottom edge faces the adder array):
#   left column   C1 (0.5 pF boost capacitor) at the bottom, C2 (x), C3 (gm), C4 (n9) above it
#   trunk column  one vertical metal3 trunk a net that spans rows, between C1 and the devices
#   device rows, bottom to top, each with a metal2 channel below it (sources, drains, bulk) and the
#   next one above it (gates):
#     A  deep n-well (vdd): the cbot p-well with M10, M11 (sampling switches, vin/cs/add pins on the
#        bottom edge), M9, M8, and, behind an n-well divider, the gm p-well with M3
#     B  vdd n-well, merged with the deep n-well's ring: M6, M9p, M12
#     C  substrate (vss): M2, M7, M4, M9n
#     D  ctop n-well, kept 4.5 um from the deep n-well (nwell.7): M1, M5
#   top edge: phi1, phi1_b, vdd, vss on the trunks' ends
# Wiring: a terminal's metal1 runs straight down (stripes, guard ring) or up (gate pad) to its net's
# metal2 track in the channel; the track runs left to the net's trunk. Devices of one well abut, so
# their guard rings merge into one tap; only the leftmost puts its ring on metal1 (the bulk).

lay::begin bootstrap_switch

set P 0.7                           ;# metal2 track pitch (0.3 wide, 0.4 apart)

# ---- trunks: cbot just left of the rows (C1's strap reaches it without a crossing), the others over
# the rows 1.4 apart, each moving net between quiet ones: x, n9 beside vdd and vss; vin between phi1
# and phi1_b, whose opposite edges cancel in what they couple into it
set D0 20.0                         ;# left edge of the device rows
set tx(cbot) [expr {$D0 - 0.9}]
set i 0
foreach n {x vdd n9 vss gm g phi1 vin phi1_b} { set tx($n) [expr {$D0 + 0.4 + $i * 1.4}]; incr i }

# Devices of one well sit 0.5 apart: abutted rings would put two cells' tap contacts closer than
# licon.2 allows. A local-interconnect bridge along the bottom ring joins the rings into one tap.
set G 0.5
proc row {type y list} {
    global D0 G
    set x $D0
    set prev {}
    foreach {n w extra} $list {
        lay::mos $n $type $x $y w $w l 0.15 nf 1 botc 0 topc 1 {*}$extra
        if {$prev ne ""} { lay::rect li [expr {$prev - 0.1}] [expr {$y - 0.085}] [expr {$x + 0.1}] [expr {$y + 0.085}] }
        set prev [lindex [lay::tbox $n box] 2]
        set x [expr {$prev + $G}]
    }
    return $prev
}

# ---- channel tracks, bottom to top (name channel -> y)
proc tracks {ch y0 nets} {
    global P trk
    set k 0
    foreach n $nets { if {$n ne "-"} { set trk($ch,$n) [expr {$y0 + $k * $P}] }; incr k }
}
# "-" leaves a track empty: vin keeps a quiet net or an empty track on each side
# ch0 under row A: cs and add go straight to their pins on the bottom edge, the others to tracks
tracks 0 0.6 {vin - gm x cbot g n9}
set Ay [expr {$trk(0,n9) + 0.5}]                         ;# row A: stripes start 0.475 above, clear of the vin track

# ---- row A in the deep n-well: boxes abut so the four rings of the cbot well are one tap
set x [row sky130_fd_pr__nfet_01v8 $Ay {M10 3 {viagl 100} M11 1 {} M9 2 {} M8 0.5 {}}]
set divx1 [expr {$x + 0.6}]         ;# n-well divider between the cbot and gm p-wells
set divx2 [expr {$divx1 + 1.0}]
lay::mos M3 sky130_fd_pr__nfet_01v8 [expr {$divx2 + 0.6}] $Ay w 1 l 0.15 nf 1 botc 0 topc 1 viagl 100
set xd1 [expr {$D0 - 1.63}]         ;# deep n-well: devices 0.6 inside the ring's 1.03 inner overlap
set yd1 [expr {$Ay - 1.63}]
set xd2 [expr {[lindex [lay::tbox M3 box] 2] + 1.63}]
set yd2 [expr {[lindex [lay::tbox M10 box] 3] + 1.63}]
lay::area $xd1 $yd1 $xd2 $yd2
sky130::deep_nwell_draw             ;# dnwell, its n-well ring (0.4 out, 1.03 in) and the ring's tap
lay::rect nwell $divx1 $yd1 $divx2 $yd2

# ch1: row A's gates below, row B's sources and drains above (vdd shared)
tracks 1 [expr {$yd2 + 0.6}] {g vdd vin - n9 x gm}
set By [expr {$trk(1,gm) + 0.01}]

# ---- row B: vdd PMOS, n-well joined to the deep n-well's ring (surrounds it, so no 4.5 um rule)
set x [row sky130_fd_pr__pfet_01v8 $By {M6 0.5 {viagl 100} M9p 1 {} M12 0.42 {}}]
set Btop [expr {[lindex [lay::tbox M9p box] 3] + 0.265}]
lay::rect nwell [expr {$D0 - 0.265}] [expr {$yd2 + 0.01}] [expr {$x + 0.265}] $Btop

# ch2: row B's gates, then row C's sources, drains and bulk
tracks 2 [expr {$Btop + 0.5}] {phi1 phi1_b cbot vss vin - x gm n9}
set Cy [expr {$trk(2,n9) - 0.1}]

# ---- row C: substrate NMOS, bulk vss
set x [row sky130_fd_pr__nfet_01v8 $Cy {M2 1 {viagl 100} M7 1 {} M4 0.42 {} M9n 0.5 {}}]
set Ctop [lindex [lay::tbox M2 box] 3]

# ch3: row C's gates, then row D's
tracks 3 [expr {$Ctop + 0.55}] {phi1 phi1_b vdd ctop g}
set Dy [expr {$trk(3,g) + 0.5}]

# ---- row D: ctop PMOS in their own n-well (bulk ctop)
set x [row sky130_fd_pr__pfet_01v8 $Dy {M1 1 {viagl 100} M5 2 {}}]
set Dtop [expr {[lindex [lay::tbox M5 box] 3] + 0.265}]
lay::rect nwell [expr {$D0 - 0.265}] [expr {$Dy - 0.265}] [expr {$x + 0.265}] $Dtop
tracks 4 [expr {$Dtop + 0.45}] {g x}
set ytop [expr {$trk(4,x) + 0.5}]
set xright [expr {$xd2 + 0.4}]

# ---- terminals: device {stripe nets} gate-net bulk-net (bulk only where the ring has metal)
# channel of a device's stripes and of its gate
array set chan {A {0 1} B {1 2} C {2 3} D {3 4}}
set devs {
    A M10 {cs vin}   g      cbot
    A M11 {vin add}  g      -
    A M9  {n9 cbot}  g      -
    A M8  {x cbot}   g      -
    A M3  {gm g}     vdd    gm
    B M6  {vdd x}    phi1   vdd
    B M9p {vin n9}   phi1_b -
    B M12 {vdd gm}   phi1_b -
    C M2  {vss cbot} phi1_b vss
    C M7  {cbot x}   phi1   -
    C M4  {cbot gm}  phi1_b -
    C M9n {vin n9}   phi1   -
    D M1  {vdd ctop} g      ctop
    D M5  {ctop g}   x      -
}
set sw 0.23                         ;# stub width: the stripes' own
proc reach {ch net x} {
    global span
    lappend span($ch,$net) $x
}
proc down {box ch net} {
    global trk sw
    set cx [lay::cx $box]
    if {$net in {cs add}} {          ;# sampling outputs: straight to the bottom edge, pinned there
        lay::wire m1 $sw $cx [lindex $box 1] $cx [expr {$sw / 2}]
        lay::pin $net m1 [expr {$cx - $sw / 2}] 0 [expr {$cx + $sw / 2}] 0.4
        return
    }
    set y $trk($ch,$net)
    lay::wire m1 $sw $cx [lindex $box 1] $cx $y
    lay::via 1 $cx $y
    reach $ch $net $cx
}
proc up {box ch net} {
    global trk sw
    set cx [lay::cx $box]
    set y $trk($ch,$net)
    lay::wire m1 $sw $cx [lindex $box 3] $cx $y
    lay::via 1 $cx $y
    reach $ch $net $cx
}
foreach {row n sd gnet bnet} $devs {
    lassign $chan($row) cs cg
    foreach i {0 1} { down [lay::tbox $n sd $i] $cs [lindex $sd $i] }
    up [lay::tbox $n gt 0] $cg $gnet
    if {$bnet ne "-"} { down [lay::tbox $n ring 0] $cs $bnet }
}

# deep n-well ring tap to vdd: a contact on the ring's top side, left of row A's gate stubs
set tapx [expr {$D0 - 0.9}]
lay::via 0 $tapx [expr {$yd2 + 0.03}]
lay::wire m1 $sw $tapx [expr {$yd2 + 0.03}] $tapx $trk(1,vdd)
lay::via 1 $tapx $trk(1,vdd)
reach 1 vdd $tapx

# ---- capacitors
# C1 at the bottom left, beside row A: cbot (metal3 plate) straps to its trunk at the plate's right edge
lay::device C1 sky130_fd_pr__cap_mim_m3_1 0 0 w 15.65 l 15.65
set c1b [lay::tbox C1 bot]
lay::rect m3 [expr {[lindex $c1b 2] - 0.5}] 1.0 [expr {$tx(cbot) + 0.15}] 15.0
set ext(cbot) {1.0 15.0}
# C2, C3, C4 above it, bottom plates (vss) joined by one metal3 strap into the vss trunk, which
# starts above the cbot trunk's end; their top plates rise on metal4 to a via stack (1.2 um clear of
# any bottom plate, capm.2b) and run on metal2 at heights inside row D's span, where no track lies
set ycap [expr {$Cy - 0.5}]
set cx0 0
foreach {n w net ys} [list C3 3.1 gm [expr {$Dy + 0.4}] C4 2.1 n9 [expr {$Dy + 1.6}] C2 2.1 x [expr {$Dy + 2.8}]] {
    lay::device $n sky130_fd_pr__cap_mim_m3_1 $cx0 $ycap w $w l $w
    set tp [lay::tbox $n top]
    set px [lay::cx $tp]
    lay::wire m4 0.6 $px [lay::cy $tp] $px $ys
    lay::via 3 $px $ys
    lay::via 2 $px $ys
    lay::rect m3 [expr {$px - 0.25}] [expr {$ys - 0.25}] [expr {$px + 0.25}] [expr {$ys + 0.25}]  ;# m3.6 area
    lay::wire m2 0.3 $px $ys $tx($net) $ys
    lay::via 2 $tx($net) $ys
    lappend ext($net) $ys
    set cx0 [expr {[lindex [lay::tbox $n bot] 2] + 1.4}]   ;# capm.11: 1.34 um to the next plate
}
# the vss strap rises left of the cbot trunk and crosses the trunks on metal2, inside row C's span
set vsx 17.3
set vsy [expr {$Cy + 1.2}]
lay::rect m3 0 $ycap [expr {$vsx + 0.25}] [expr {$ycap + 0.4}]
lay::wire m3 0.5 $vsx $ycap $vsx $vsy
lay::via 2 $vsx $vsy
lay::wire m2 0.3 $vsx $vsy $tx(vss) $vsy
lay::via 2 $tx(vss) $vsy
lappend ext(vss) $vsy
# ctop: C1's top plate (metal4) leaves upward left of the bottom plate's metal4 contact strip, runs
# right above that strip's end, over row B, and drops onto row D's ctop track right of M5
set c1t [lay::tbox C1 top]
set ctx [expr {[lindex $c1t 2] - 0.6}]
set cty $trk(3,ctop)
set cry [expr {[lindex [lay::tbox C1 box] 3] + 0.6}]
set dropx $tx(vin)                  ;# the vin trunk ends below ch3: its x is free there
lay::rect m4 [expr {$ctx - 0.3}] [expr {[lindex $c1t 3] - 1.0}] [expr {$ctx + 0.3}] [expr {$cry + 0.3}]
lay::rect m4 [expr {$ctx - 0.3}] [expr {$cry - 0.3}] [expr {$dropx + 0.3}] [expr {$cry + 0.3}]
lay::rect m4 [expr {$dropx - 0.3}] [expr {$cry - 0.3}] [expr {$dropx + 0.3}] [expr {$cty + 0.3}]
lay::via 3 $dropx $cty
lay::via 2 $dropx $cty
lay::rect m3 [expr {$dropx - 0.25}] [expr {$cty - 0.25}] [expr {$dropx + 0.25}] [expr {$cty + 0.25}]
reach 3 ctop $dropx

# ---- tracks (metal2) from each net's trunk to its farthest terminal, via2 onto the trunk
foreach key [array names span] {
    lassign [split $key ,] ch net
    set y $trk($ch,$net)
    set xs $span($key)
    if {$net ne "ctop"} { lappend xs $tx($net) }
    lay::wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    if {$net ne "ctop"} {
        lay::via 2 $tx($net) $y
        lappend ext($net) $y
        # a via1 close beside the via2 on one track: one metal2 patch over both, no notch (m2.2)
        foreach sx $span($key) {
            if {abs($sx - $tx($net)) < 0.8} {
                lay::rect m2 [expr {min($sx,$tx($net)) - 0.25}] [expr {$y - 0.25}] [expr {max($sx,$tx($net)) + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
}
# trunks (metal3); vin reaches the bottom edge, vss, vdd, phi1, phi1_b the top edge, as pins
lappend ext(vin) 0.2
foreach n {vss vdd phi1 phi1_b} { lappend ext($n) [expr {$ytop - 0.2}] }
foreach n [array names tx] {
    set y1 [tcl::mathfunc::min {*}$ext($n)]
    set y2 [tcl::mathfunc::max {*}$ext($n)]
    lay::wire m3 0.3 $tx($n) $y1 $tx($n) $y2
}
lay::pin vin m3 [expr {$tx(vin) - 0.15}] 0 [expr {$tx(vin) + 0.15}] 0.4
foreach n {vss vdd phi1 phi1_b} {
    lay::pin $n m3 [expr {$tx($n) - 0.15}] [expr {$ytop - 0.4}] [expr {$tx($n) + 0.15}] $ytop
}

# the two isolated p-wells (deep n-well less its n-well ring and divider), for their junction load
set ph [expr {($yd2 - 1.03) - ($yd1 + 1.03)}]
foreach {w a b} [list cbot [expr {$xd1 + 1.03}] $divx1 gm $divx2 [expr {$xd2 - 1.03}]] {
    puts [format "p-well %s: %.2f x %.2f um, %.1f um2, perimeter %.1f um" $w [expr {$b - $a}] $ph [expr {($b - $a) * $ph}] [expr {2 * ($b - $a + $ph)}]]
}
puts "bootstrap_switch: [format %.2f $xright] x [format %.2f $ytop] um"
lay::finish bootstrap_switch
