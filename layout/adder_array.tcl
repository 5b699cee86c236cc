# adder_array: the quantizer's capacitor array (16 units a side, the passive feed-forward adder and the
# SAR DAC) with its 28 bottom-plate and top-plate switches a side. Schematic: xschem/adder_array.sch.
#
# Floor plan (south to north; x is mirrored about the cell's centre line, p side west, n side east):
#   control channel   24 control nets on metal2, full width; they enter on metal3 stubs at the south edge
#   vss rail          metal1, full width: the NMOS rings' taps and the dummy units
#   NMOS row          one NMOS a switch, gate pad below, drain/source stripes reaching up into the channel
#   analog channel    metal2 tracks, one of each net of the bank for the NMOS (lower half) and one for the
#                     PMOS (upper half), joined at the bank's inner end by a metal3 connector a net
#   PMOS row          one PMOS group a switch in one n-well, gate pad above, stripes reaching down; vdd rail
#                     (metal1, full width) on the rings' top side
#   array             8 x 4 units and a ring of dummies, beside the PMOS rows; its bottom plates feed down on
#                     metal2 to metal3 buses that lie in the channel band between the two banks
#   top plates        metal5 column straps, joined north of the array: topp on metal5, topn on metal4
#
# Layers: metal1 device terminals and rails, metal2 horizontal tracks (channel, controls) and the array's
# bottom-plate column tracks, metal3 vertical gate lines and the bottom-plate buses, metal4/metal5 the top
# plates only (and the dummies' own plate short).

lay::begin adder_array

# ---------------------------------------------------------------- the unit map
# North row first. P2/N2 the 8-unit b2 sub-arrays (X1, DAC MSB), PU/NU the 4-unit U sub-arrays (up_p/up_n),
# P0/N0 the 2-unit b0 (X2, DAC LSB), PH/NH the 2-unit bh (X2, held); D a dummy (plates shorted, on vss).
# Columns go P N N P P N N P so that each side's columns have their centroid on the centre line; every
# sub-array is point-symmetric about the array's centre, and each n column repeats the p column beside it,
# so a p sub-array and its n twin share one centroid. A column is one side only, so a top-plate strap sees
# its own side's bottom plates only.
set map {
    {D  D  D  D  D  D  D  D  D  D}
    {D  PH NH N2 P2 PU NU N2 P2 D}
    {D  P2 N2 N0 P0 P2 N2 NU PU D}
    {D  PU NU N2 P2 P0 N0 N2 P2 D}
    {D  P2 N2 NU PU P2 N2 NH PH D}
    {D  D  D  D  D  D  D  D  D  D}
}
set bnet {P2 b2p PU up_p P0 b0p PH bhp N2 b2n NU up_n N0 b0n NH bhn}
set tnet {P topp N topn}

# the check that the map is common-centroid: every sub-array's centroid on the array's centre
set nrows [llength $map]
set ncols [llength [lindex $map 0]]
foreach name [dict keys $bnet] {
    set sx 0.0; set sy 0.0; set n 0
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            if {[lindex $map $r $c] eq $name} { set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}]; incr n }
        }
    }
    if {abs($sx/$n - ($ncols-1)/2.0) > 1e-9 || abs($sy/$n - ($nrows-1)/2.0) > 1e-9} {
        error "unit map: $name is not centred"
    }
}

# ---------------------------------------------------------------- vertical plan (um)
set px 6.0      ;# unit pitch in x: the unit's metal3 (4.86, with the kit's via3 stub) plus capm.11 (1.34 to unrelated metal3)
set py 4.6      ;# unit pitch in y: metal3 3.4 tall plus capm.11
set tw 0.3      ;# metal2/metal3 track width; pitch 0.6
proc yc {k} { expr {1.0 + 0.6 * $k} }           ;# control track k
set yvss 16.0                                    ;# NMOS boxes' bottom edge, on the vss rail
proc yl {k} { expr {21.4 + 0.7 * $k} }          ;# channel, NMOS half (pitch 0.7: a via2's metal3 is 0.33 tall)
proc yu {k} { expr {28.5 + 0.7 * $k} }          ;# channel, PMOS half
set yptop 39.9                                   ;# PMOS boxes' top edge, on the vdd rail
set AY 36.3                                      ;# array's south edge: 1.34 above the buses' metal3 (capm.11)

# channel track order, the same in both halves and both banks (the n bank carries the n nets)
set tracks {vrefn vrefp vcm x2 x1 bh b0 up b2 top}   ;# top last: its short track lies at the channel's edge
proc trk {net} {
    set i [lsearch -exact $::tracks $net]
    if {$i < 0} { error "no track $net" }
    return $i
}
proc sidenet {net side} {
    switch $net {
        vrefn - vrefp - vcm { return $net }
        top { return top$side }
        up  { return up_$side }
        default { return $net$side }
    }
}

# control nets, south to north
set controls {phi1 phi1_b phi1e phi1e_b hold hold_b mid2 mid2_b mid1 mid1_b mid0 mid0_b
              up2 up2_b dn2 dn2_b up1 up1_b dn1 dn1_b up0 up0_b dn0 dn0_b}
proc ctl {net} {
    set i [lsearch -exact $::controls $net]
    if {$i < 0} { error "no control $net" }
    return $i
}

# ---------------------------------------------------------------- the switches, one transmission gate a slice
# Listed from the bank's outer edge inward: bh, b0, up, b2, then the top-plate reset nearest the top-plate drop,
# so that each group of switches lies beside the bus of the sub-array it drives.
# {terminal A, terminal B, NMOS W, NMOS gate, PMOS W, PMOS devices, PMOS gate} for the p side; the n side has the
# same geometry (the switch to vrefp always carries the wide PMOS), with its own gate nets in the last field.
# Sizes are the schematic's (their reasons are there); a wide PMOS is split into parallel units of one finger.
set slices {
    {bh   vcm   1    hold  1    1 hold_b   {hold  hold_b}}
    {x2   bh    1    phi1  1.5  1 phi1_b   {phi1  phi1_b}}
    {b0   vrefn 0.42 dn0   1    1 dn0_b    {up0   up0_b}}
    {b0   vrefp 1    up0   1.75 2 up0_b    {dn0   dn0_b}}
    {b0   vcm   1    mid0  1    1 mid0_b   {mid0  mid0_b}}
    {x2   b0    1    phi1  1.5  1 phi1_b   {phi1  phi1_b}}
    {up   vrefn 0.55 dn1   1    1 dn1_b    {up1   up1_b}}
    {up   vrefp 1    up1   2.5  2 up1_b    {dn1   dn1_b}}
    {up   vcm   1.5  mid1  1    1 mid1_b   {mid1  mid1_b}}
    {b2   vrefn 1    dn2   1    1 dn2_b    {up2   up2_b}}
    {b2   vrefp 1    up2   2.5  4 up2_b    {dn2   dn2_b}}
    {b2   vcm   3    mid2  1    1 mid2_b   {mid2  mid2_b}}
    {x1   b2    2    phi1  3    1 phi1_b   {phi1  phi1_b}}
    {top  vcm   3    phi1e 1    1 phi1e_b  {phi1e phi1e_b}}
}
set d 0.8       ;# PMOS offset from its NMOS, so that the two gate lines (metal3) clear each other
set mosw 1.58   ;# box width of a one-finger device
set bank0 1.0   ;# outer edge of the bank

# bank width, and the x plan of the middle
set u $bank0
foreach s $slices {
    lassign $s - - - - - np
    set u [expr {$u + $d + $np * $mosw + 0.7}]
}
set bank1 $u
proc xj {k} { expr {$::bank1 + 0.5 + 0.7 * $k} }        ;# the junction's connector of track k
set xA [expr {[xj [expr {[llength $tracks] - 1}]] + 0.7}] ;# the buses' west end
set AX [expr {$xA + 1.2}]                                 ;# array's west edge
set arrw [expr {($ncols - 1) * $px + 4.86}]
set W [expr {2 * $AX + $arrw}]                            ;# the cell is symmetric: x -> W - x
set xB [expr {$W - $xA}]                                  ;# the buses' east end

# x of an object of width w at distance u from the outer edge of side p (west) or n (east)
proc xs {side u {w 0}} { expr {$side eq "p" ? $u : $::W - $u - $w} }

# ---------------------------------------------------------------- helpers
proc reached {key x side} {
    upvar #0 reach r
    set u [expr {$side eq "p" ? $x : $::W - $x}]
    if {![info exists r($key)] || $u < $r($key)} { set r($key) $u }
}
proc vbar {layer w x y1 y2} { lay::wire $layer $w $x $y1 $x $y2 }
proc hbar {layer w y x1 x2} { lay::wire $layer $w $x1 $y $x2 $y }

set nmos_pre 0; set pmos_pre 0
foreach side {p n} {
    # ------------------------------------------------ devices and their wiring
    set u $bank0
    set pxmin 1e9; set pxmax -1e9; set pymin 1e9
    array unset reach    ;# outermost via of each track, as a distance from the bank's outer edge
    set i 0
    foreach s $slices {
        lassign $s ta tb wn gn wp np gp gates
        if {$side eq "n"} { lassign $gates gn gp }
        set na [sidenet $ta $side]; set nb [sidenet $tb $side]
        # NMOS: gate pad below (toward the controls), ring taps on its bottom side (the vss rail)
        set xn [xs $side $u $mosw]
        set mn MN$side$i
        lay::device $mn sky130_fd_pr__nfet_01v8 $xn $yvss w $wn l 0.15 nf 1 topc 0 botc 1 viagb 100
        # PMOS units: gate pads above, ring taps on their top side (the vdd rail), boxes abutting
        set pw [expr {$np * $mosw}]
        set xp0 [xs $side [expr {$u + $d}] $pw]
        set yp [expr {$yptop - ($wp + 1.31)}]
        set pads {}
        set pstripes {}
        for {set j 0} {$j < $np} {incr j} {
            set mp MP$side${i}_$j
            set t [lay::device $mp sky130_fd_pr__pfet_01v8 [expr {$xp0 + $j * $mosw}] $yp w $wp l 0.15 nf 1 topc 1 botc 0 viagt 100]
            if {abs([lindex [dict get $t box] 3] - $yptop) > 0.006} { error "$mp: box top [lindex [dict get $t box] 3] is not on the vdd rail $yptop" }
            lappend pads [lay::tbox $mp gt 0]
            foreach st [lay::tbox $mp sd] { lappend pstripes $st }
        }
        set pxmin [expr {min($pxmin, $xp0)}]; set pxmax [expr {max($pxmax, $xp0 + $pw)}]
        set pymin [expr {min($pymin, $yp)}]
        # drain/source stripes: even stripes are terminal A, odd ones B; each reaches its own track
        set k 0
        foreach st [lay::tbox $mn sd] {
            set net [expr {$k % 2 ? $tb : $ta}]
            set y [yl [trk $net]]
            lay::rect m1 [lindex $st 0] [lindex $st 3] [lindex $st 2] [expr {$y + 0.13}]
            lay::via 1 [lay::cx $st] $y
            reached l$net [lay::cx $st] $side
            incr k
        }
        set k 0
        foreach st $pstripes {
            set net [expr {$k % 2 ? $tb : $ta}]
            set y [yu [trk $net]]
            lay::rect m1 [lindex $st 0] [expr {$y - 0.13}] [lindex $st 2] [lindex $st 1]
            lay::via 1 [lay::cx $st] $y
            reached u$net [lay::cx $st] $side
            incr k
        }
        # gates: a via stack on the pad and a metal3 line down to the control track
        set g [lay::tbox $mn gb 0]
        set gx [lay::cx $g]; set gy [lay::cy $g]
        lay::stack 1 3 $gx $gy
        vbar m3 0.3 $gx [yc [ctl $gn]] $gy
        lay::via 2 $gx [yc [ctl $gn]]
        # PMOS pads joined on metal1; the stack on the pad farthest from the NMOS gate
        set p0 [lindex $pads 0]; set p1 [lindex $pads end]
        lay::rect m1 [lindex $p0 0] [lindex $p0 1] [lindex $p1 2] [lindex $p1 3]
        set g [expr {$side eq "p" ? $p1 : $p0}]
        set gx [lay::cx $g]; set gy [lay::cy $g]
        lay::stack 1 3 $gx $gy
        vbar m3 0.3 $gx [yc [ctl $gp]] $gy
        lay::via 2 $gx [yc [ctl $gp]]
        set u [expr {$u + $d + $pw + 0.7}]
        incr i
    }
    # one n-well over the bank's PMOS row
    lay::rect nwell [expr {$pxmin - 0.2}] [expr {$pymin - 0.4}] [expr {$pxmax + 0.2}] [expr {$yptop + 0.4}]

    # ------------------------------------------------ channel tracks and the junction
    foreach net $tracks {
        set k [trk $net]
        set sn [sidenet $net $side]
        set xjk [xs $side [xj $k]]
        set port [expr {$net in {x1 x2 up} || ($side eq "p" && $net in {vcm vrefp vrefn})}]
        # each track runs from its outermost switch (the PMOS half of a port net: from the edge) to the
        # junction, and no further: the top-plate track is a few microns long, beside no other net's
        hbar m2 $tw [yl $k] [xs $side [expr {$reach(l$net) - 0.2}]] $xjk
        hbar m2 $tw [yu $k] [xs $side [expr {$port ? 0.0 : $reach(u$net) - 0.2}]] $xjk
        vbar m3 0.3 $xjk [yl $k] [yu $k]
        lay::via 2 $xjk [yl $k]
        lay::via 2 $xjk [yu $k]
        if {$port} {
            set y [yu $k]
            if {$side eq "p"} { lay::pin $sn m2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}] } \
            else { lay::pin $sn m2 [expr {$W - 0.6}] [expr {$y - 0.15}] $W [expr {$y + 0.15}] }
        }
        # bottom-plate nets cross into the array's bus region: p at the PMOS-half height, n at the NMOS-half
        # height, so that the two sides' buses lie on separate tracks; vcm and the references cross at the
        # PMOS-half height to join the two banks
        if {$net in {b2 up b0 bh vcm vrefp vrefn}} {
            set y [expr {($side eq "p" || $net in {vcm vrefp vrefn}) ? [yu $k] : [yl $k]}]
            set xe [xs $side [expr {$xA + 0.3}]]
            hbar m2 $tw $y $xjk $xe
            lay::via 2 $xe $y
            if {$side eq "p" && $net in {vcm vrefp vrefn}} { hbar m3 0.3 $y [expr {$xA + 0.1}] [expr {$xB - 0.1}] }
        }
    }
}

# ---------------------------------------------------------------- the array
# units: the kit's 3 x 3 um MIM; bottom plate metal3 (0..4.86, 0..3.4 from the unit's corner), capm 0.2..3.2,
# top contact 0.4..3.0, the kit's via3 stub to metal4 at 4.36..4.84
set colnets {}
for {set c 0} {$c < $ncols} {incr c} {
    set nets {}
    for {set r 0} {$r < $nrows} {incr r} {
        set name [lindex $map $r $c]
        if {$name ne "D" && [dict get $bnet $name] ni $nets} { lappend nets [dict get $bnet $name] }
    }
    lappend colnets [lsort $nets]
}
set tx {3.46 3.88 4.30}   ;# column tracks under the bottom plates' margin, clear of the capm (via2 0.1) and of the via3 stub
for {set r 0} {$r < $nrows} {incr r} {
    set gr [expr {$nrows - 1 - $r}]
    for {set c 0} {$c < $ncols} {incr c} {
        set name [lindex $map $r $c]
        set ux [expr {$AX + $c * $px}]
        set uy [expr {$AY + $gr * $py}]
        lay::device C${c}_$gr sky130_fd_pr__cap_mim_m3_1 $ux $uy w 3 l 3
        if {$name eq "D"} {
            # dummy: top plate to its own bottom plate through the kit's via3 stub; the ring joined on metal4
            lay::rect m4 [expr {$ux + 2.8}] [expr {$uy + 1.2}] [expr {$ux + 4.6}] [expr {$uy + 2.2}]
            if {$c < $ncols - 1 && ($gr == 0 || $gr == $nrows - 1)} {
                lay::rect m4 [expr {$ux + 4.5}] [expr {$uy + 1.2}] [expr {$ux + $px + 0.6}] [expr {$uy + 2.2}]
            }
            if {$gr < $nrows - 1 && ($c == 0 || $c == $ncols - 1)} {
                lay::rect m4 [expr {$ux + 4.36}] [expr {$uy + 3.0}] [expr {$ux + 4.84}] [expr {$uy + $py + 0.5}]
            }
            continue
        }
        # active unit: bottom plate down to its column track, top plate up to the column strap
        set net [dict get $bnet $name]
        set x [expr {$ux + [lindex $tx [lsearch -exact [lindex $colnets $c] $net]]}]
        lay::via 2 $x [expr {$uy + 1.7}]
        lay::via 4 [expr {$ux + 1.7}] [expr {$uy + 1.7}]
    }
}
# dummies to vss: from the two south corners down to the vss rail on metal2
foreach c [list 0 [expr {$ncols - 1}]] {
    set x [expr {$AX + $c * $px + 3.86}]
    lay::via 2 $x [expr {$AY + 1.7}]
    vbar m2 $tw $x [expr {$yvss - 0.1}] [expr {$AY + 1.7}]
    lay::via 1 $x [expr {$yvss - 0.1}]
}
# column tracks: from the northernmost unit of each net down to its bus
for {set c 1} {$c < $ncols - 1} {incr c} {
    foreach net [lindex $colnets $c] {
        set top -1e9
        for {set r 0} {$r < $nrows} {incr r} {
            set name [lindex $map $r $c]
            if {$name ne "D" && [dict get $bnet $name] eq $net} {
                set top [expr {max($top, $AY + ($nrows - 1 - $r) * $py + 1.7)}]
            }
        }
        set x [expr {$AX + $c * $px + [lindex $tx [lsearch -exact [lindex $colnets $c] $net]]}]
        set side [expr {[string index $net end] eq "p" ? "p" : "n"}]
        set base [expr {$net in {up_p up_n} ? "up" : [string range $net 0 1]}]
        set y [expr {$side eq "p" ? [yu [trk $base]] : [yl [trk $base]]}]
        vbar m2 0.14 $x $y $top
        lay::via 2 $x $y
        lappend busx($net) $x
    }
}

# bottom-plate buses (metal3), each from its bank's junction to its farthest column track
foreach net [array names busx] {
    if {[string index $net end] eq "p"} {
        set base [expr {$net eq "up_p" ? "up" : [string range $net 0 1]}]
        hbar m3 0.3 [yu [trk $base]] [expr {$xA + 0.1}] [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    } else {
        set base [expr {$net eq "up_n" ? "up" : [string range $net 0 1]}]
        hbar m3 0.3 [yl [trk $base]] [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.3}] [expr {$xB - 0.1}]
    }
}

# ---------------------------------------------------------------- top plates
# A metal5 strap over each column joins its four top plates. p columns run on to the topp bus (metal5) north of
# the dummy row; n columns step down to metal4 before it and pass under it to the topn bus (metal4) beyond, so
# the two buses never run beside the other side's plates. Each bus then drops on metal4 to its reset switch in
# its own bank, west for p and east for n, mirror images of each other.
set ytop [expr {$AY + ($nrows - 1) * $py + 3.4}]   ;# north edge of the dummy row
set ynv [expr {$ytop + 1.1}]                        ;# n straps' via4
set ypb [expr {$ynv + 0.9 + 1.6 + 0.8}]             ;# topp bus, metal5 spacing 1.6 from the n straps' ends
set ynb [expr {$ypb + 2.1}]                         ;# topn bus
set xtp [xj [trk top]]
set xtn [expr {$W - $xtp}]
set pmax -1e9; set nmin 1e9
for {set c 1} {$c < $ncols - 1} {incr c} {
    set side [string index [lindex $map 1 $c] 0]
    set x [expr {$AX + $c * $px + 1.7}]
    set y0 [expr {$AY + $py + 1.7}]
    if {$side eq "P"} {
        vbar m5 1.6 $x $y0 $ypb
        set pmax [expr {max($pmax, $x)}]
    } else {
        vbar m5 1.6 $x $y0 $ynv
        lay::via 4 $x $ynv
        vbar m4 0.5 $x $ynv $ynb
        set nmin [expr {min($nmin, $x)}]
    }
}
hbar m5 1.6 $ypb $xtp [expr {$pmax}]
lay::via 4 $xtp $ypb
vbar m4 0.4 $xtp [yu [trk top]] $ypb
lay::via 3 $xtp [yu [trk top]]
hbar m4 0.5 $ynb $nmin $xtn
vbar m4 0.4 $xtn [yu [trk top]] $ynb
lay::via 3 $xtn [yu [trk top]]
lay::pin topp m5 [expr {$xtp - 0.8}] [expr {$ypb - 0.8}] [expr {$xtp + 0.8}] [expr {$ypb + 0.8}]
lay::pin topn m4 [expr {$xtn - 0.25}] [expr {$ynb - 0.25}] [expr {$xtn + 0.25}] [expr {$ynb + 0.25}]

# ---------------------------------------------------------------- rails and controls
hbar m1 0.4 [expr {$yvss - 0.1}] 0.3 [expr {$W - 0.3}]
hbar m1 0.35 [expr {$yptop + 0.05}] 0.3 [expr {$W - 0.3}]
lay::pin vss m1 0.3 [expr {$yvss - 0.3}] 1.0 [expr {$yvss + 0.1}]
lay::pin vdd m1 0.3 [expr {$yptop - 0.125}] 1.0 [expr {$yptop + 0.225}]
set xc0 [expr {$W / 2.0 - 0.7 * ([llength $controls] - 1) / 2.0}]
foreach net $controls {
    set k [ctl $net]
    hbar m2 $tw [yc $k] 0.5 [expr {$W - 0.5}]
    set x [expr {$xc0 + 0.7 * $k}]
    vbar m3 0.3 $x 0.0 [yc $k]
    lay::via 2 $x [yc $k]
    lay::pin $net m3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.5
}

lay::finish adder_array
