drc off
cellname rename (UNNAMED) rectifier

set routes [open rectifier.routes w]
set pockets [open rectifier.pockets w]

# blocks stacked along the rf spines, bottom to top
set blocks {
    ref    -130
    rail2  0
    rail1  112
    x1     224
    x2     336
    x3     448
}
set stack_top 560

# leg columns, distance from the block axis
set spine_inner 24
set spine_outer 58
set spine_width 3
set trunk_width 8
set lane_dnw 32.6
set lane_nsrc 33.6
set lane_psrc 34.6
set device_x 35.6
set drain_x 37.2

# height of the coupling caps and of the outer spine taps above the block base
set plate_row 53

# resistor segments: count and length of each, fingers at the kit's pitch
set gate_res {20 20}
set divider_res {50 40}
set res_pitch 0.83

# global trunks on metal3, left of the blocks
set trunks {vss vout vstore vbias vneg s1 s2 nr n1 ven}
set trunk_x0 -66
set trunk_pitch 2

# primitives

proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0]i [um $y0]i [um $x1]i [um $y1]i
    paint $layer
}

proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    }
}

# cut counts follow Magic's squares-grid output rules
array set cut_rule {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
proc cuts {kind w h} {
    lassign $::cut_rule($kind) border size sep
    set nx [expr {int(floor(($w - 2*$border + $sep) / ($size + $sep) + 1e-6))}]
    set ny [expr {int(floor(($h - 2*$border + $sep) / ($size + $sep) + 1e-6))}]
    return [expr {max($nx,1) * max($ny,1)}]
}

proc record {line names} {
    foreach name $names { puts $::routes [format $line $name] }
}

# wire on an rf path, listed under every route it serves
proc rfwire {names layer width x0 y0 x1 y1} {
    wire $layer $width $x0 $y0 $x1 $y1
    set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    record "segment %s $layer $width [format %.3f $length]" $names
}

# via stack between two metal levels, square cut area of size s
set levels {li m1 m2 m3 m4 m5}
set via_of {li mcon m1 via1 m2 via2 m3 via3 m4 via4}
array set via_min {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc stack {from to x y s {names {}}} {
    # Cut areas are kept on the 10 nm grid, because Magic's squares-grid output drops the cut
    # of a minimum via whose edges fall between grid points.
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    set i0 [expr {min([lsearch $::levels $from], [lsearch $::levels $to])}]
    set i1 [expr {max([lsearch $::levels $from], [lsearch $::levels $to])}]
    set half [dict create]
    for {set i $i0} {$i < $i1} {incr i} {
        set kind [dict get $::via_of [lindex $::levels $i]]
        set c [expr {ceil(max($s, $::via_min($kind)) * 50) / 100.0}]
        rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        if {[llength $names]} {
            record "vias %s $kind [cuts $kind [expr {2*$c}] [expr {2*$c}]]" $names
        }
        foreach layer [lrange $::levels $i [expr {$i + 1}]] {
            set m [expr {$c + ($kind eq "via4" ? 0.31 : 0.1)}]
            if {$layer in {m3 m4}} { set m [expr {max($m, 0.3)}] }
            if {![dict exists $half $layer] || [dict get $half $layer] < $m} { dict set half $layer $m }
        }
    }
    dict for {layer m} $half {
        rect $layer [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    }
    for {set i $i0} {$i < $i1} {incr i} {
        set kind [dict get $::via_of [lindex $::levels $i]]
        set c [expr {ceil(max($s, $::via_min($kind)) * 50) / 100.0}]
        rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# place a kit device centred on x y, mirrored left to right on request
proc device {name gen x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    lassign [select bbox] x0 y0 x1 y1
    set dx [expr {[um $x] - ($x0 + $x1) / 2}]
    set dy [expr {[um $y] - ($y0 + $y1) / 2}]
    if {$flip} { sideways }
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
}

# mos terminal helpers; the generator centres the gate on the cell
proc mos {name type x y w l} {
    device $name sky130_fd_pr__${type}_01v8 $x $y 0 w $w l $l nf 1 guard 1
}
proc sd_x {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.145)}] }
proc gate_y {type y w side} {
    set off [expr {$type eq "nfet" ? 0.275 : 0.32}]
    return [expr {$y + $side * ($w / 2.0 + $off)}]
}
proc ring_x {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.79)}] }
proc ring_y {type y w side} {
    set off [expr {$type eq "nfet" ? 0.785 : 0.83}]
    return [expr {$y + $side * ($w / 2.0 + $off)}]
}

# source and body joined in li across the guard ring
proc tie_body {x y l side} {
    set sx [sd_x $x $l $side]
    set rx [ring_x $x $l $side]
    rect li [expr {min($sx,$rx) - 0.085}] [expr {$y - 0.12}] [expr {max($sx,$rx) + 0.085}] [expr {$y + 0.12}]
}

# m1 landing on a narrow source or drain strip
proc sd_pad {x y l w side reach} {
    set sx [sd_x $x $l $side]
    set h [expr {min($w / 2.0, 1.5)}]
    rect m1 [expr {$sx - 0.115}] [expr {$y - $h}] $reach [expr {$y + $h}]
}


# long resistor as straight segments in series: the first segment sits at x, the rest follow
# in direction dir, and both ends are heads on side end (1 top, -1 bottom) of the row.
# The first segment stands apart by gap, so that its head couples little to the next one.
proc chain {name x y count length dir end {gap 0}} {
    set pitch $::res_pitch
    set x1 [expr {$x + $dir * ($pitch + $gap)}]
    if {$gap > 0} {
        device ${name}_0 sky130_fd_pr__res_high_po_0p35 $x $y 0 l $length nx 1 snake 0 guard 0
        device $name sky130_fd_pr__res_high_po_0p35 [expr {$x1 + $dir * ($count - 2) * $pitch / 2.0}] $y 0 l $length nx [expr {$count - 1}] snake 0 guard 0
    } else {
        device $name sky130_fd_pr__res_high_po_0p35 [expr {$x + $dir * ($count - 1) * $pitch / 2.0}] $y 0 l $length nx $count snake 0 guard 0
    }
    set head [expr {$length / 2.0}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? $end : -$end}]
        set xa [expr {$i ? $x1 + $dir * ($i - 1) * $pitch : $x}]
        set xb [expr {$x1 + $dir * $i * $pitch}]
        rect li [expr {min($xa,$xb) - 0.175}] [expr {$y + $side * ($head - 0.08)}] [expr {max($xa,$xb) + 0.175}] [expr {$y + $side * ($head + 2.08)}]
    }
    set hy [expr {$y + $end * ($head + 1.0)}]
    return [list $x $hy [expr {$x1 + $dir * ($count - 2) * $pitch}] $hy]
}

# mim: returns the top plate box and the bottom plate strip centre
proc mim {name x y w flip} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y $flip w $w l $w
    set d [expr {$flip ? -1 : 1}]
    set p0 [expr {$x + $d * (-($w / 2.0 + 0.535))}]
    set p1 [expr {$x + $d * ($w / 2.0 - 0.925)}]
    set sx [expr {$x + $d * ($w / 2.0 + 0.67)}]
    return [list [expr {min($p0,$p1)}] [expr {$y - $w/2.0 + 0.2}] [expr {max($p0,$p1)}] [expr {$y + $w/2.0 - 0.2}] $sx]
}

# deep n-well pocket around an inner p-well box, ring tap on one side
proc pocket {devices pwell_net dnw_net x0 y0 x1 y1 tap_side} {
    rect pwell $x0 $y0 $x1 $y1
    rect dnwell [expr {$x0 - 1.03}] [expr {$y0 - 1.03}] [expr {$x1 + 1.03}] [expr {$y1 + 1.03}]
    rect nwell [expr {$x0 - 1.43}] [expr {$y0 - 1.43}] $x0 [expr {$y1 + 1.43}]
    rect nwell $x1 [expr {$y0 - 1.43}] [expr {$x1 + 1.43}] [expr {$y1 + 1.43}]
    rect nwell $x0 [expr {$y0 - 1.43}] $x1 $y0
    rect nwell $x0 $y1 $x1 [expr {$y1 + 1.43}]
    set tx [expr {$tap_side < 0 ? $x0 - 0.715 : $x1 + 0.715}]
    rect nsd [expr {$tx - 0.25}] [expr {$y0 + 0.5}] [expr {$tx + 0.25}] [expr {$y1 - 0.5}]
    rect nsc [expr {$tx - 0.085}] [expr {$y0 + 0.7}] [expr {$tx + 0.085}] [expr {$y1 - 0.7}]
    rect li [expr {$tx - 0.085}] [expr {$y0 + 0.6}] [expr {$tx + 0.085}] [expr {$y0 + 0.7}]
    rect li [expr {$tx - 0.085}] [expr {$y1 - 0.7}] [expr {$tx + 0.085}] [expr {$y1 - 0.6}]
    set pw_area [expr {($x1 - $x0) * ($y1 - $y0)}]
    set pw_perim [expr {2 * ($x1 - $x0 + $y1 - $y0)}]
    set dn_area [expr {($x1 - $x0 + 2.06) * ($y1 - $y0 + 2.06)}]
    set dn_perim [expr {2 * ($x1 - $x0 + $y1 - $y0 + 4.12)}]
    puts $::pockets [format "pocket %s %s %s %.3f %.3f %.3f %.3f" $devices $pwell_net $dnw_net $pw_area $pw_perim $dn_area $dn_perim]
    return $tx
}

# substrate tap on the vss track
proc ptap {x y} {
    rect psd [expr {$x - 1.0}] [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
    rect psc [expr {$x - 0.8}] [expr {$y - 0.085}] [expr {$x + 0.8}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.9}] [expr {$y - 0.085}] [expr {$x + 0.9}] [expr {$y + 0.085}]
    stack li m2 $x $y 0.26
}

# bus tracks along the bottom of a block, one per net
proc tracks {y0 nets} {
    set ::track [dict create]
    set i 0
    foreach net $nets {
        if {[dict exists $::track $net]} continue
        set y [expr {$y0 + 1.0 + 1.4 * $i}]
        dict set ::track $net $y
        set xl [expr {[trunk_x $net] - 0.6}]
        if {$xl > -62} { set xl -62 }
        wire m2 0.6 $xl $y 62 $y
        if {[lsearch $::trunks $net] >= 0} { stack m2 m3 [trunk_x $net] $y 0.28 }
        incr i
    }
}
proc trunk_x {net} {
    set i [lsearch $::trunks $net]
    if {$i < 0} { return -62 }
    return [expr {$::trunk_x0 - $::trunk_pitch * $i}]
}

# metal3 drop from a point to the bus track of its net
proc drop {net x y {from m1}} {
    set ty [dict get $::track $net]
    stack $from m3 $x $y 0.28
    wire m3 0.5 $x $y $x $ty
    stack m2 m3 $x $ty 0.28
}

# one leg: nmos in its pocket under the pmos, the coupling cap between their drains, each gate
# cap beside its gate and each gate resistor running away from the devices.
# s is -1 for the left leg and 1 for the right one. Returns the bias ends of both resistors.
proc leg {block y0 s nets sizes} {
    dict with nets {}
    dict with sizes {}
    lassign $::gate_res count length
    set xd [expr {$s * $::device_x}]
    set xv [expr {$s * $::drain_x}]
    set yc [expr {$y0 + $::plate_row}]
    set span [expr {$wn / 2.0 + 2.33 + 4.6 + $wp / 2.0 + 1.095}]
    set yn [expr {$yc - ceil($span * 5) / 10.0}]
    set yp [expr {$yn + ceil($span * 10) / 10.0}]

    # devices, sources on the axis side
    mos ${block}_${pre}n nfet $xd $yn $wn 0.15
    mos ${block}_${pre}p pfet $xd $yp $wp 0.15
    tie_body $xd $yn 0.15 [expr {-$s}]
    tie_body $xd $yp 0.15 [expr {-$s}]
    foreach {type y w side} [list nfet $yn $wn 1 pfet $yp $wp -1] {
        set pad [gate_y $type $y $w $side]
        rect m1 [expr {$xd - 0.445}] [expr {$pad - 0.115}] [expr {$xd + 0.445}] [expr {$pad + 0.115}]
    }

    # pocket, with room for the replica on the axis side
    set pwh [expr {$wn / 2.0 + 1.3}]
    set ux0 [expr {$s * ($::device_x - 4.1)}]
    set ux1 [expr {$s * ($::device_x + 1.5)}]
    set devs $prefix$nname
    if {$replica ne ""} { append devs ",$prefix$replica" }
    set tap [pocket $devs $pwell $dnw [expr {min($ux0,$ux1)}] [expr {$yn - $pwh}] [expr {max($ux0,$ux1)}] [expr {$yn + $pwh}] [expr {-$s}]]

    # caps: gate caps under the inner spine, coupling cap between the drains
    set gvn [expr {[gate_y nfet $yn $wn -1] - 0.3}]
    set gvp [expr {[gate_y pfet $yp $wp 1] + 0.3}]
    set off [expr {$wg / 2.0 - 0.8}]
    set xg [expr {$s * ($::spine_inner + $wg / 2.0 + 0.67)}]
    set ygn [expr {$gvn + $off}]
    set ygp [expr {$gvp - $off}]
    lassign [mim ${block}_${pre}gn $xg $ygn $wg [expr {$s > 0}]] n0 n1 n2 n3 ns
    lassign [mim ${block}_${pre}gp $xg $ygp $wg [expr {$s > 0}]] p0 p1 p2 p3 ps
    set xc [expr {$s * ($::drain_x + 1.8 + $wc / 2.0 + 0.93)}]
    lassign [mim ${block}_${pre}c $xc $yc $wc [expr {$s < 0}]] c0 c1 c2 c3 cs

    # spine drops: gate caps strap up to a via4 under the inner spine
    set own_r [list $own.$block.$plate]
    set opp_n [list $opp.$block.$gn]
    set opp_p [list $opp.$block.$gp]
    foreach {sx y r} [list $ns $ygn $opp_n $ps $ygp $opp_p] {
        set top [expr {$y + $wg / 2.0}]
        rfwire $r m4 1.4 $sx [expr {$top - 0.5}] $sx [expr {$top + 2.3}]
        stack m4 m5 $sx [expr {$top + 2.3}] 2.8 $r
        record "vias %s via3 [cuts via3 0.32 [expr {$wg + 0.28}]]" $r
    }

    # coupling cap straps out to a via4 and a metal5 bar to the outer spine
    set fx [expr {$cs + $s * 2.6}]
    rfwire $own_r m4 1.4 $cs $yc $fx $yc
    stack m4 m5 $fx $yc 2.8 $own_r
    record "vias %s via3 [cuts via3 0.32 [expr {$wc + 0.28}]]" $own_r
    rfwire $own_r m5 3.42 $fx $yc [expr {$s * $::spine_outer}] $yc

    # plate net: a stub from the cap to a via stack beside each drain
    set cedge [expr {$s > 0 ? $c0 : $c2}]
    set cin [expr {$cedge + $s * 0.5}]
    set chalf [expr {$wc / 2.0 - 0.195}]
    foreach {type y w dev side} [list nfet $yn $wn $nname 1 pfet $yp $wp $pname -1] {
        set r [list $plate.$block.$dev]
        set ydr [expr {$y + $side * ($w / 2.0 - 0.3)}]
        set sdx [sd_x $xd 0.15 $s]
        rect m1 [expr {min($sdx,$xv) - 0.115}] [expr {$ydr - 0.25}] [expr {max($sdx,$xv)}] [expr {$ydr + 0.25}]
        record "segment %s m1 0.5 [format %.3f [expr {abs($xv - $sdx)}]]" $r
        stack m1 m4 $xv $ydr 0.8 $r
        rfwire $r m4 0.6 $xv $ydr $cin $ydr
        set yin [expr {max($yc - $chalf + 0.3, min($yc + $chalf - 0.3, $ydr))}]
        if {abs($yin - $ydr) > 0.01} { rfwire $r m4 0.6 $cin $ydr $cin $yin }
    }

    # gate nets: a stub from each gate cap to a via stack on the gate pad
    foreach {y yv edge dev} [list $ygn $gvn [expr {$s > 0 ? $n2 : $n0}] $nname $ygp $gvp [expr {$s > 0 ? $p2 : $p0}] $pname] {
        set r [list [expr {$dev eq $nname ? $gn : $gp}].$block.$dev [expr {$dev eq $nname ? "$gn.$block.$rgn_name" : "$gp.$block.$rgp_name"}]]
        rfwire $r m4 0.6 [expr {$edge - $s * 0.5}] $yv $xd $yv
        stack m1 m4 $xd $yv 0.32 $r
    }

    # gate resistors, first head straight under or over the gate via
    set rh [expr {$length / 2.0 + 2.28}]
    set ryn [expr {$yn - $pwh - 1.43 - 0.6 - $rh}]
    lassign [chain ${block}_${pre}rgn $xd $ryn $count $length $s 1 1.2] hx hy nbx nby
    rfwire [list $gn.$block.$rgn_name] m1 0.3 $xd $gvn $xd [expr {$hy + 0.7}]
    set ryp [expr {$yp + $wp / 2.0 + 1.095 + 0.6 + $rh}]
    lassign [chain ${block}_${pre}rgp $xd $ryp $count $length $s -1 1.2] hx hy pbx pby
    rfwire [list $gp.$block.$rgp_name] m1 0.3 $xd $gvp $xd [expr {$hy - 0.7}]

    # bias ends: onto the bus tracks where the net has one, else left for the block's bias lines
    foreach {net x y jog} [list $nbias $nbx $nby 1.3 $pbias $pbx $pby 2.3] {
        if {[dict exists $::track $net]} {
            set jx [expr {$x + $s * $jog}]
            wire m1 0.3 $x $y $jx $y
            drop $net $jx $y
        } else {
            stack m1 m2 $x $y 0.26
        }
    }

    # nmos source and p-well from the top of the guard ring
    set ry [ring_y nfet $yn $wn 1]
    set sx [expr {$xd - $s * 0.6}]
    set lane [expr {$s * $::lane_nsrc}]
    stack li m1 $sx $ry 0.17
    wire m1 0.3 $sx $ry $lane $ry
    drop $nsrc $lane $ry

    # pocket deep n-well
    set dny [expr {$yn + $wn / 2.0 - 0.2}]
    set lane [expr {$s * $::lane_dnw}]
    stack li m1 $tap $dny 0.17
    wire m1 0.3 $tap $dny $lane $dny
    drop $dnw $lane $dny

    # pmos source and n-well
    set psx [sd_x $xd 0.15 [expr {-$s}]]
    set lane [expr {$s * $::lane_psrc}]
    rect m1 [expr {min($psx,$lane) - 0.115}] [expr {$yp - 0.25}] [expr {max($psx,$lane) + 0.115}] [expr {$yp + 0.25}]
    drop $psrc $lane $yp

    # replica in the pocket, diode connected down to the nmos bias line
    if {$replica ne ""} {
        set rx [expr {$s * ($::device_x - 2.7)}]
        mos ${block}_${pre}rep nfet $rx $yn 0.42 0.15
        tie_body $rx $yn 0.15 $s
        set ra [ring_x $rx 0.15 $s]
        set rb [ring_x $xd 0.15 [expr {-$s}]]
        rect li [expr {min($ra,$rb) - 0.085}] [expr {$yn - 0.12}] [expr {max($ra,$rb) + 0.085}] [expr {$yn + 0.12}]
        set dx [sd_x $rx 0.15 [expr {-$s}]]
        set lx [expr {$s * ($::device_x - 4.0)}]
        set topy [expr {$yn + 1.6}]
        wire m1 0.23 $dx $yn $lx $yn
        wire m1 0.23 $lx $topy $lx $nby
        wire m1 0.23 $lx $topy $rx $topy
        rect m1 [expr {$rx - 0.145}] [gate_y nfet $yn 0.42 1] [expr {$rx + 0.145}] $topy
        rect m1 [expr {$rx - 0.145}] [expr {[gate_y nfet $yn 0.42 -1] - 0.3}] [expr {$rx + 0.145}] [gate_y nfet $yn 0.42 -1]
        stack m1 m2 $lx $nby 0.26
    }
    return [list $nbx $nby $pbx $pby]
}

# rectifier stage; the centre holds the nb mirror under the pb divider
proc stage {block y0 vin vout} {
    tracks $y0 [list vss $vin $vout vout vneg vstore vbias]
    set z [dict create wc 10 wg 5.3 wn 5 wp 5]
    set n [dict create own rfp opp rfn plate a gn gn1 gp gp1 nsrc $vin pwell $vin psrc $vout dnw vout nbias ${block}_nb pbias ${block}_pb pre l prefix ${block}_ nname XM1 pname XM3 replica XM6 rgn_name XR1 rgp_name XR3]
    lassign [leg $block $y0 -1 $n $z] nlx nby plx pby
    set n [dict create own rfn opp rfp plate b gn gn2 gp gp2 nsrc $vin pwell $vin psrc $vout dnw vout nbias ${block}_nb pbias ${block}_pb pre r prefix ${block}_ nname XM2 pname XM4 replica "" rgn_name XR2 rgp_name XR4]
    lassign [leg $block $y0 1 $n $z] nrx nby prx pby
    ptap 0 [dict get $::track vss]

    # bias lines on metal2 across the block
    wire m2 0.3 $nlx $nby $nrx $nby
    wire m2 0.3 $plx $pby $prx $pby

    # nb mirror from the reference
    set m5y [expr {$y0 + 15.3}]
    mos ${block}_m5 pfet 0 $m5y 1 20
    tie_body 0 $m5y 20 -1
    sd_pad 0 $m5y 20 1 -1 -12
    drop vstore -12 $m5y
    sd_pad 0 $m5y 20 1 1 12
    stack m1 m2 12 $m5y 0.26
    wire m2 0.3 12 $m5y 12 $nby
    set gy [gate_y pfet $m5y 1 -1]
    rect m1 -8.3 [expr {$gy - 0.6}] -7.7 [expr {$gy + 0.115}]
    drop vbias -8 [expr {$gy - 0.3}]

    # pb divider to the rail, R5 level with the pmos gate resistors and R6 under it
    lassign $::divider_res count length
    set x0 [expr {-($count - 1) * $::res_pitch / 2.0}]
    set rh [expr {$length / 2.0 + 2.28}]
    set r5y [expr {$pby - 1.28 + $rh}]
    set r6y [expr {$r5y - 2 * $rh - 0.6}]
    lassign [chain ${block}_r5 $x0 $r5y $count $length 1 -1] a5x a5y b5x b5y
    lassign [chain ${block}_r6 $x0 $r6y $count $length 1 1] a6x a6y b6x b6y
    stack m1 m2 $a5x $a5y 0.26
    wire m1 0.25 $b6x $b6y $b5x $b5y
    drop vneg $a6x $a6y

    # pmos replica beside the left pmos, diode connected onto the pb line
    set m7x [expr {-$::device_x + 4.7}]
    set m7y [expr {$pby + 3.0}]
    mos ${block}_m7 pfet $m7x $m7y 0.42 0.15
    tie_body $m7x $m7y 0.15 -1
    wire m1 0.23 [sd_x $m7x 0.15 -1] $m7y -$::lane_psrc $m7y
    drop $vout -$::lane_psrc $m7y
    set dx [expr {$m7x + 1.3}]
    set ty [expr {$m7y + 1.6}]
    wire m1 0.23 [sd_x $m7x 0.15 1] $m7y $dx $m7y
    rect m1 [expr {$m7x - 0.145}] [gate_y pfet $m7y 0.42 1] [expr {$m7x + 0.145}] $ty
    rect m1 [expr {$m7x - 0.145}] [expr {[gate_y pfet $m7y 0.42 -1] - 0.3}] [expr {$m7x + 0.145}] [gate_y pfet $m7y 0.42 -1]
    wire m1 0.23 $m7x $ty $dx $ty
    wire m1 0.23 $dx $ty $dx $pby
    stack m1 m2 $dx $pby 0.26
}

# storage mim: top plate down to its net, bottom plate to vss
proc storage {name x y w net} {
    lassign [mim $name $x $y $w 0] p0 p1 p2 p3 sx
    set px [expr {($p0 + $p2) / 2.0}]
    set ey [expr {$y - $w / 2.0 - 2.5}]
    wire m4 2.0 $px [expr {$p1 + 0.5}] $px $ey
    drop $net $px $ey m4
    set bx [expr {$x + $w / 2.0 + 0.4}]
    wire m3 0.6 $bx [expr {$y - $w / 2.0}] $bx [dict get $::track vss]
    stack m2 m3 $bx [dict get $::track vss] 0.28
}

# long diode-connected mos with the drain on the right, gate from its lower pad
proc diode_mos {name type x y w l} {
    mos $name $type $x $y $w $l
    tie_body $x $y $l -1
    set dx [expr {[sd_x $x $l 1] + 1.9}]
    sd_pad $x $y $l $w 1 $dx
    set gy [gate_y $type $y $w -1]
    wire m1 0.23 [expr {$x + $l / 2.0 - 0.5}] $gy $dx $gy
    wire m1 0.23 $dx $gy $dx $y
    return [list [expr {[sd_x $x $l -1] - 1.9}] $dx]
}

# negative rail stage: two legs, storage on its own net in the centre
# pwell is the nmos source net as the flat netlist names it, for the pocket record
proc rail {block y0 nsrc pwell psrc storage_net names} {
    lassign $names a b gn1 gn2 gp1 gp2 m1 m2 m3 m4 r1 r2 r3 r4
    tracks $y0 [list vss n1 vneg vstore nr]
    set z [dict create wc 7 wg 3 wn 4 wp 4]
    leg $block $y0 -1 [dict create own rfp opp rfn plate $a gn $gn1 gp $gp1 nsrc $nsrc pwell $pwell psrc $psrc dnw vstore nbias nr pbias vneg pre l prefix xrail_ nname $m1 pname $m3 replica "" rgn_name $r1 rgp_name $r3] $z
    leg $block $y0 1 [dict create own rfn opp rfp plate $b gn $gn2 gp $gp2 nsrc $nsrc pwell $pwell psrc $psrc dnw vstore nbias nr pbias vneg pre r prefix xrail_ nname $m2 pname $m4 replica "" rgn_name $r2 rgp_name $r4] $z
    ptap 0 [dict get $::track vss]
    storage ${block}_store -8 [expr {$y0 + 95}] 7 $storage_net
    if {$block eq "rail1"} {
        # pmos source of the replica current
        set my [expr {$y0 + 60}]
        lassign [diode_mos ${block}_src pfet 0 $my 0.5 20] sx dx
        sd_pad 0 $my 20 0.5 -1 $sx
        drop vstore $sx $my
        drop nr $dx $my
    } else {
        # rail replica, 40 um in one finger, in its own pocket
        set my [expr {$y0 + 55}]
        mos ${block}_rep nfet 0 $my 40 0.15
        tie_body 0 $my 0.15 -1
        set tap [pocket xrail_XM2 vss vstore -1.6 [expr {$my - 21.3}] 1.6 [expr {$my + 21.3}] -1]
        sd_pad 0 $my 0.15 40 -1 -4
        drop vss -4 $my
        sd_pad 0 $my 0.15 40 1 3.6
        set gy [expr {$my + 21.8}]
        rect m1 -0.145 [gate_y nfet $my 40 1] 0.145 [expr {$gy + 0.115}]
        wire m1 0.23 0 $gy 3.6 $gy
        wire m1 0.3 3.6 $gy 3.6 $my
        drop nr 3.6 $my
        rect m1 -0.145 [expr {[gate_y nfet $my 40 -1] - 0.3}] 0.145 [gate_y nfet $my 40 -1]
        stack li m1 $tap [expr {$my - 5}] 0.17
        wire m1 0.3 $tap [expr {$my - 5}] -6 [expr {$my - 5}]
        drop vstore -6 [expr {$my - 5}]
    }
}

# reference: pmos and nmos diodes from vstore, enable device to the rail
proc reference {y0} {
    tracks $y0 {vss vbias vstore ven vneg nr s1 s2 vout}
    ptap 0 [dict get $::track vss]

    set my [expr {$y0 + 60}]
    lassign [diode_mos xm1 pfet -30 $my 0.5 20] sx dx
    sd_pad -30 $my 20 0.5 -1 $sx
    drop vstore $sx $my
    drop vbias $dx $my

    # enable diode in its pocket, source and p-well on ven
    mos xm2 nfet 20 $my 0.5 20
    tie_body 20 $my 20 1
    set tap [pocket XM2 ven vstore 8.5 [expr {$my - 1.8}] 31.5 [expr {$my + 1.8}] -1]
    set gy [gate_y nfet $my 0.5 -1]
    sd_pad 20 $my 20 0.5 -1 6
    wire m1 0.23 12 $gy 6 $gy
    wire m1 0.23 6 $gy 6 $my
    drop vbias 6 $my
    sd_pad 20 $my 20 0.5 1 34
    drop ven 34 $my
    stack li m1 $tap [expr {$my + 1.0}] 0.17
    wire m1 0.3 $tap [expr {$my + 1.0}] 4 [expr {$my + 1.0}]
    wire m1 0.3 4 [expr {$my + 1.0}] 4 [expr {$my + 3.0}]
    drop vstore 4 [expr {$my + 3.0}]

    # rail switch in its own pocket
    set ry [expr {$y0 + 30}]
    mos xm3 nfet 20 $ry 0.42 2
    tie_body 20 $ry 2 -1
    set tap [pocket XM3 vneg vstore 17.5 [expr {$ry - 1.7}] 22.5 [expr {$ry + 1.7}] 1]
    sd_pad 20 $ry 2 0.42 -1 14
    drop vneg 14 $ry
    sd_pad 20 $ry 2 0.42 1 26
    drop ven 26 $ry
    set gy [gate_y nfet $ry 0.42 -1]
    rect m1 19.5 [expr {$gy - 1.2}] 20.5 $gy
    wire m1 0.3 20 [expr {$gy - 1.2}] 10 [expr {$gy - 1.2}]
    drop nr 10 [expr {$gy - 1.2}]
    rect m1 19.5 [gate_y nfet $ry 0.42 1] 20.5 [expr {[gate_y nfet $ry 0.42 1] + 0.3}]
    stack li m1 $tap [expr {$ry + 0.6}] 0.17
    wire m1 0.3 $tap [expr {$ry + 0.6}] 28 [expr {$ry + 0.6}]
    drop vstore 28 [expr {$ry + 0.6}]

    # storage and output capacitors, the output one as four equal units
    set cy [expr {$y0 + 100}]
    foreach {name x w net} {xc1 -48 15.5 s1 xc2 -28 15.5 s2 xc3a -8 15.75 vout xc3b 12 15.75 vout xc3c 32 15.75 vout xc3d 52 15.75 vout} {
        storage $name $x $cy $w $net
    }
}

# top metal spines: each net is a comb, so no spine crosses the other; the outer spines and
# the bars to the port labels carry the coupling current of every block, so they are wider
proc spines {} {
    set w $::spine_width
    set wo $::trunk_width
    set yb -6
    set yt [expr {$::stack_top + 4}]
    set lift [expr {($wo - $w) / 2.0}]

    wire m5 $wo -$::spine_outer [expr {$yb + 6}] -$::spine_outer [expr {$yt + $lift}]
    wire m5 $w $::spine_inner [expr {$yb + 6}] $::spine_inner $yt
    wire m5 $wo -$::spine_outer [expr {$yt + $lift}] -10 [expr {$yt + $lift}]
    wire m5 $w -10 $yt $::spine_inner $yt

    wire m5 $wo $::spine_outer [expr {$yb - $lift}] $::spine_outer [expr {$yt - 6}]
    wire m5 $w -$::spine_inner $yb -$::spine_inner [expr {$yt - 6}]
    wire m5 $wo 10 [expr {$yb - $lift}] $::spine_outer [expr {$yb - $lift}]
    wire m5 $w -$::spine_inner $yb 10 $yb

    # trunk records, tap by tap from each port label along its outer spine
    set taps {}
    foreach {block y} $::blocks {
        if {$block ne "ref"} { lappend taps [list $block [expr {$y + $::plate_row}]] }
    }
    set bar [expr {$::spine_outer - 10}]
    foreach {net from order} [list rfp [expr {$yt + $lift}] -decreasing rfn [expr {$yb - $lift}] -increasing] {
        set last $from
        set length $bar
        foreach tap [lsort -real -index 1 $order $taps] {
            lassign $tap block y
            set length [expr {$length + abs($y - $last)}]
            record "segment %s m5 $wo [format %.3f $length]" [list $net.$block]
            set last $y
            set length 0
        }
    }
}

foreach {block y} $blocks {
    switch $block {
        x1 { stage x1 $y vss s1 }
        x2 { stage x2 $y s1 s2 }
        x3 { stage x3 $y s2 vout }
        ref { reference $y }
        rail1 { rail rail1 $y n1 xrail_n1 vss n1 {a1 b1 gn11 gn12 gp11 gp12 XM11 XM12 XM13 XM14 XR11 XR12 XR13 XR14} }
        rail2 { rail rail2 $y vneg vneg n1 vneg {a2 b2 gn21 gn22 gp21 gp22 XM21 XM22 XM23 XM24 XR21 XR22 XR23 XR24} }
    }
}

spines

# trunks
foreach net $trunks {
    wire m3 1.0 [trunk_x $net] -130 [trunk_x $net] $stack_top
}

# ports, in the schematic's order
set index 1
foreach {net layer x y} [list rfp m5 -10 [expr {$stack_top + 4}] rfn m5 10 -6 vout m3 [trunk_x vout] $stack_top vstore m3 [trunk_x vstore] $stack_top vss m3 [trunk_x vss] $stack_top] {
    box values [um $x]i [um $y]i [um $x]i [um $y]i
    label $net FreeSans 1 0 0 0 center $layer
    port make $index
    incr index
}

close $routes
close $pockets
gds write rectifier.gds
quit -noprompt

