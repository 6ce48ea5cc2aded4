drc off
cellname rename (UNNAMED) cap_bank

set routes [open cap_bank.routes w]

# unit order by bit, top row first, d for a dummy
# the left six columns hang on rfp and the right six on rfn, so neither leg's wiring crosses the other's
set bank_order {
    {d d d d d d d d d d d d}
    {d 3 2 3 2 3 3 2 3 2 3 d}
    {d 3 1 0 1 3 3 1 0 1 3 d}
    {d 3 2 3 2 3 3 2 3 2 3 d}
    {d d d d d d d d d d d d}
}

# unit pitch and the array's axis of symmetry
set pitch_x 9.7
set pitch_y 7.5
set rows [llength $bank_order]
set columns [llength [lindex $bank_order 0]]
set axis [expr {$columns / 2 * $pitch_x}]

# bit slices below the array, bit 0 nearest
set slice_top {0 -4 1 -60 2 -116 3 -172}
set reference_top -228

# bias resistors, 0.35 um wide, as segments in series: count and length for each bit
set resistor_width 0.35
set resistor_segments {0 {10 45} 1 {6 35.43} 2 {4 25.87} 3 {2 25.35}}
set centre_half 13.0

# global trunks on metal3
set vss_trunk {1 3}
set vstore_trunk [list [expr {$axis - 11.5}] [expr {$axis - 10.5}]]
set vref_trunk [list [expr {$axis + 10.5}] [expr {$axis + 11.5}]]

# primitives

proc um {v} { return [expr {round($v * 200)}] }

# the right half is drawn in the coordinates of the left half and mirrored about the axis
set mirror 0
proc mx {x} {
    if {$::mirror} { return [expr {2 * $::axis - $x}] }
    return $x
}

proc put_box {x0 y0 x1 y1} {
    set x0 [mx $x0]
    set x1 [mx $x1]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0]i [um $y0]i [um $x1]i [um $y1]i
}

proc rect {layer x0 y0 x1 y1} {
    put_box $x0 $y0 $x1 $y1
    paint $layer
}

array set cut_rule {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
proc cuts {kind x0 y0 x1 y1} {
    lassign $::cut_rule($kind) border size sep
    set count 1
    foreach extent [list [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]] {
        set count [expr {$count * int(floor(($extent - 2*$border + $sep) / ($size + $sep) + 1e-6))}]
    }
    if {$count < 1} { error "no $kind cut fits in $x0 $y0 $x1 $y1" }
    return $count
}

proc contact {kind x0 y0 x1 y1} {
    cuts $kind $x0 $y0 $x1 $y1
    rect $kind $x0 $y0 $x1 $y1
}

# rf segments and via arrays on a recorded route go through these, which log them for each
# route named; the records give what the route's whole current loses, so a piece that carries a
# share f of it is logged as f squared of its resistance (its length times f^2, its cuts over f^2)
proc record_segment {name layer width length} {
    puts $::routes [format "segment %s %s %.3f %.3f" $name $layer $width $length]
}

proc record_vias {name kind count} {
    puts $::routes "vias $name $kind $count"
}

proc route {names layer x0 y0 x1 y1 {share 1}} {
    rect $layer $x0 $y0 $x1 $y1
    set w [expr {abs($x1 - $x0)}]
    set h [expr {abs($y1 - $y0)}]
    foreach name $names {
        record_segment $name $layer [expr {min($w,$h)}] [expr {max($w,$h) * $share * $share}]
    }
}

proc via {names kind x0 y0 x1 y1 {share 1}} {
    set count [cuts $kind $x0 $y0 $x1 $y1]
    rect $kind $x0 $y0 $x1 $y1
    foreach name $names {
        record_vias $name $kind [expr {int(floor($count / ($share * $share) + 1e-6))}]
    }
}

# pieces that split a route's current evenly are kept as one record at the end: the summed
# width of vertical pieces of one length, or the cut count of all the arrays together
proc route_parallel {names layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    set length [format %.3f [expr {abs($y1 - $y0)}]]
    foreach name $names {
        set key [list $name $layer]
        if {[info exists ::parallel_length($key)] && $::parallel_length($key) != $length} {
            error "parallel pieces of $name on $layer differ in length"
        }
        set ::parallel_length($key) $length
        set ::parallel_width($key) [expr {[get_or_zero ::parallel_width($key)] + abs($x1 - $x0)}]
    }
}

proc via_parallel {names kind x0 y0 x1 y1} {
    set count [cuts $kind $x0 $y0 $x1 $y1]
    rect $kind $x0 $y0 $x1 $y1
    foreach name $names {
        set key [list $name $kind]
        set ::parallel_cuts($key) [expr {[get_or_zero ::parallel_cuts($key)] + $count}]
    }
}

proc get_or_zero {variable} {
    upvar #0 $variable value
    if {[info exists value]} { return $value }
    return 0
}

proc record_parallel {} {
    foreach key [lsort [array names ::parallel_width]] {
        record_segment {*}$key $::parallel_width($key) $::parallel_length($key)
    }
    foreach key [lsort [array names ::parallel_cuts]] {
        record_vias {*}$key $::parallel_cuts($key)
    }
}

proc label_port {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# kit device with its origin at x y, mirrored within its extent x0..x1 on the right half
proc place {device name x y extent args} {
    lassign $extent x0 x1
    if {$::mirror} {
        set origin [expr {2 * $::axis - $x - $x1 - $x0}]
    } else {
        set origin $x
    }
    box values [um $origin]i [um $y]i [um $origin]i [um $y]i
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# pin positions of the kit's MOS generator, from its origin (one finger, or fingers of 0.15 um)
proc mos_pitch {l nf} { expr {$nf == 1 ? $l + 0.29 : $l + 0.33} }
proc mos_column {x l nf k} { expr {$x + 0.57 + $k * [mos_pitch $l $nf]} }
proc mos_gate {x l nf j} { expr {$x + 0.57 + ($j + 0.5) * [mos_pitch $l $nf]} }
proc mos_bottom {type y} { expr {$y + ($type eq "n" ? 0.785 : 0.83)} }
proc mos_top_pad {type y w} { expr {[mos_bottom $type $y] + $w + ($type eq "n" ? 0.16 : 0.205)} }
proc mos_right {x l nf} { expr {[mos_column $x $l $nf $nf] + 0.655} }

# the kit's res_high_po generator: head centres and the outer edge of its guard ring
proc res_pitch {w} { expr {$w + 0.48} }
proc res_centre {x w k} { expr {$x + 0.565 + $k * [res_pitch $w] + $w / 2.0} }
proc res_right {x w segments} { expr {$x + 0.565 + ($segments - 1) * [res_pitch $w] + $w + 0.65} }

# the kit's 5.5 um MIM unit: its extent and the metal4 of its bottom-plate contact
set unit_size 5.5
set unit_extent {0 7.36}
set unit_contact {6.86 7.34}
set unit_contact_cuts 14

# common centroid check

foreach bit {0 1 2 3} {
    set count 0
    set sum_x 0
    set sum_y 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $bank_order $row $column] eq $bit} {
                incr count
                incr sum_x $column
                incr sum_y $row
            }
        }
    }
    if {$count != 2 << $bit} { error "bit $bit has $count units" }
    if {2 * $sum_x != $count * ($columns - 1) || 2 * $sum_y != $count * ($rows - 1)} {
        error "bit $bit is not centred on the array"
    }
}

# tracks over each column, one metal5 track for each bit that the column holds

proc column_bits {column} {
    set bits {}
    foreach line $::bank_order {
        set bit [lindex $line $column]
        if {$bit ne "d" && $bit ni $bits} { lappend bits $bit }
    }
    return $bits
}

proc column_tracks {column} {
    set bits [column_bits $column]
    switch [llength $bits] {
        0 { return {} }
        1 { return [list [lindex $bits 0] {0.5 5.3}] }
        2 { return [list [lindex $bits 0] {0.5 2.1} [lindex $bits 1] {3.7 5.3}] }
        default { error "column $column holds more than two bits" }
    }
}

proc local_column {column} { expr {$column < $::columns / 2 ? $column : $::columns - 1 - $column} }
proc row_y {row} { expr {($::rows - 1 - $row) * $::pitch_y} }
proc node {column} { expr {$column < $::columns / 2 ? "pa" : "pb"} }

proc top_row {column bit} {
    for {set row 0} {[lindex $::bank_order $row $column] ne $bit} {incr row} {}
    return $row
}

# one track of each bit goes on down to its slice, from the column nearest the switch for bits
# 3 and 1 and the farthest for bit 2, so that no two bits run side by side below the array;
# the bit's other tracks stop at a metal4 join just below the array, and bit 3's join lies
# between those of bits 1 and 2
set trunk_column {0 3 1 4 2 2 3 5}
set join_y {1 {-6.0 -4.5} 3 {-4.2 -2.6} 2 {-2.3 -0.8}}

# share of a bit's current that the units of one column carry
proc column_share {column bit} {
    set count 0
    foreach line $::bank_order {
        if {[lindex $line $column] eq $bit} { incr count }
    }
    expr {double($count) / (1 << $bit)}
}

# bank units

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $bank_order $row $column]
        set mirror [expr {$column >= $columns / 2}]
        set x [expr {[local_column $column] * $pitch_x}]
        set y [row_y $row]
        place cap_mim_m3_1 unit_${row}_$column $x $y $unit_extent w $unit_size l $unit_size
        if {$mirror} {
            select cell unit_${row}_$column
            sideways
        }

        if {$bit eq "d"} {
            rect m4 [expr {$x + 0.395}] [expr {$y + 2.0}] [expr {$x + 7.34}] [expr {$y + 3.9}]
            continue
        }

        # top plate to its bit's track, through a tab below the plate; every unit of a bit
        # carries an equal share, so its tabs and via4 arrays are recorded in parallel
        set names [list [node $column]$bit.bank.xms]
        lassign [dict get [column_tracks $column] $bit] t0 t1
        route_parallel $names m4 [expr {$x + $t0}] [expr {$y - 1.3}] [expr {$x + $t1}] [expr {$y + 0.5}]
        via_parallel $names via4 [expr {$x + $t0 + 0.15}] [expr {$y - 1.2}] [expr {$x + $t1 - 0.15}] [expr {$y + 0.2}]
    }
}
set mirror 0

# dummies: both plates on one metal4 net, taken to vss at the lower left corner

foreach row [list 0 [expr {$rows - 1}]] {
    set y [row_y $row]
    rect m4 0.395 [expr {$y + 2.0}] [expr {2 * $axis - 0.395}] [expr {$y + 3.9}]
}
foreach mirror {0 1} {
    rect m4 [lindex $unit_contact 0] 2.0 [lindex $unit_contact 1] [expr {[row_y 0] + 3.9}]
}
set mirror 0
rect m4 {*}[lrange $vss_trunk 0 0] -2.5 [lindex $vss_trunk 1] 3.9
contact via3 [expr {[lindex $vss_trunk 0] + 0.1}] -2.4 [expr {[lindex $vss_trunk 1] - 0.1}] -1.6

# rfp and rfn: bottom-plate strap and metal5 riser in each column, bar above the array

set bar_y0 [expr {[row_y 0] + 5.9 + 1.0}]
set bar_y1 [expr {$bar_y0 + 4.0}]
set strap_y0 [expr {[row_y [expr {$rows - 2}]] + 0.06}]
set strap_y1 [expr {[row_y 1] + 5.84}]
foreach mirror {0 1} {
    set side [expr {$mirror ? "rfn" : "rfp"}]
    set first [expr {$mirror ? $columns - 2 : 1}]
    set step [expr {$mirror ? -1 : 1}]
    set previous {}
    set risers [expr {$columns / 2 - 1}]
    for {set k 1} {$k <= $risers} {incr k} {
        set column [expr {$first + ($k - 1) * $step}]
        set x [expr {$k * $pitch_x}]

        # every column holds three active units, so at the full code its strap, via4 column and
        # riser carry an equal share and are recorded in parallel
        set names [list $side.bank]
        route_parallel $names m4 [expr {$x + 5.95}] $strap_y0 [expr {$x + 8.6}] $strap_y1
        via_parallel $names via4 [expr {$x + 7.15}] [expr {$strap_y0 + 0.14}] [expr {$x + 8.45}] [expr {$strap_y1 - 0.14}]
        route_parallel $names m5 [expr {$x + 7.0}] $strap_y0 [expr {$x + 8.6}] $bar_y0

        # bar piece from the previous riser, which carries the share of this riser and those
        # beyond it, or the stub under the port label
        set names [expr {$previous eq "" ? {} : [list $side.bank]}]
        set from [expr {$previous eq "" ? $x + 7.0 : $previous}]
        set to [expr {$k == $risers ? $x + 8.6 : $x + 7.8}]
        route $names m5 $from $bar_y0 $to $bar_y1 [expr {double($risers - $k + 1) / $risers}]
        set previous $to
    }
    # bottom-plate contacts of the kit's units, all of a bit's units in parallel
    set node [expr {$mirror ? "pb" : "pa"}]
    foreach bit {0 1 2 3} {
        record_vias $side.bank.$node$bit via3 [expr {(1 << $bit) * $unit_contact_cuts}]
    }
    label_port $side [expr {$mirror + 1}] m5 [expr {$pitch_x + 7.0}] $bar_y0 [expr {$pitch_x + 8.6}] $bar_y1
}
set mirror 0

# metal5 tracks from the units down to their bit's bus

proc track_left {bit} {
    set column [dict get $::trunk_column $bit]
    expr {$column * $::pitch_x + [lindex [dict get [column_tracks $column] $bit] 0]}
}

proc bus_y {bit} {
    set top [dict get $::slice_top $bit]
    list [expr {$top - 7.8}] [expr {$top - 2.4}]
}

# bit 2's trunk takes the whole column below the joins, where it has no neighbour for 8 um
set wide_top -7.6
set wide_trunks {2 {0.5 5.3}}
proc trunk_span {bit t0 t1} {
    if {[dict exists $::wide_trunks $bit]} { return [dict get $::wide_trunks $bit] }
    list $t0 $t1
}

# a column's track carries its units' share of the bit down to the join, the join between two
# columns the share of the columns beyond, and the trunk below the join all of it
foreach mirror {0 1} {
    set node [expr {$mirror ? "pb" : "pa"}]
    array unset reach
    array unset feeds
    for {set column 1} {$column < $columns / 2} {incr column} {
        set source [expr {$mirror ? $columns - 1 - $column : $column}]
        set x [expr {$column * $pitch_x}]
        foreach {bit span} [column_tracks $source] {
            lassign $span t0 t1
            set top [expr {[row_y [top_row $source $bit]] + 0.5}]
            set path [list $node$bit.bank.xms]
            set share [column_share $source $bit]
            set trunk [expr {$column == [dict get $trunk_column $bit]}]
            if {![dict exists $join_y $bit]} {
                lassign [bus_y $bit] b0 b1
                route $path m5 [expr {$x + $t0}] $b0 [expr {$x + $t1}] $top
                via $path via4 [expr {$x + $t0 + 0.15}] [expr {$b0 + 0.15}] [expr {$x + $t1 - 0.15}] [expr {$b1 - 0.15}]
                continue
            }
            lassign [dict get $join_y $bit] j0 j1
            lappend reach($bit) [expr {$x + $t0}] [expr {$x + $t1}]
            lappend feeds($bit) [list [expr {$x + ($t0 + $t1) / 2.0}] $share $trunk]
            via $path via4 [expr {$x + $t0 + 0.15}] [expr {$j0 + 0.15}] [expr {$x + $t1 - 0.15}] [expr {$j1 - 0.15}] \
                [expr {$trunk ? 1 - $share : $share}]
            route $path m5 [expr {$x + $t0}] $j0 [expr {$x + $t1}] $top $share
            if {$trunk} {
                lassign [bus_y $bit] b0 b1
                lassign [trunk_span $bit $t0 $t1] w0 w1
                route $path m5 [expr {$x + $t0}] $wide_top [expr {$x + $t1}] $j1
                route $path m5 [expr {$x + $w0}] $b0 [expr {$x + $w1}] $wide_top
                via $path via4 [expr {$x + $w0 + 0.15}] [expr {$b0 + 0.15}] [expr {$x + $w1 - 0.15}] [expr {$b1 - 0.15}]
            }
        }
    }
    foreach {bit span} $join_y {
        lassign $span j0 j1
        set xs [lsort -real $reach($bit)]
        rect m4 [lindex $xs 0] $j0 [lindex $xs end] $j1
        set feeds($bit) [lsort -real -index 0 $feeds($bit)]
        set trunk_x [lindex [lsearch -inline -index 2 $feeds($bit) 1] 0]
        foreach a [lrange $feeds($bit) 0 end-1] b [lrange $feeds($bit) 1 end] {
            set share 0
            foreach feed $feeds($bit) {
                lassign $feed fx fshare
                if {($fx <= [lindex $a 0] && $trunk_x > [lindex $a 0]) || ($fx >= [lindex $b 0] && $trunk_x < [lindex $b 0])} {
                    set share [expr {$share + $fshare}]
                }
            }
            set length [expr {[lindex $b 0] - [lindex $a 0]}]
            record_segment $node$bit.bank.xms m4 [expr {$j1 - $j0}] [expr {$length * $share * $share}]
        }
    }
}
set mirror 0

# bit slices: switch and buses at the top, bias resistors either side, drivers below the switch

set drivers {
    Mi p 1   0.15 b    vstore bitb   vstore
    Mj n 0.5 0.15 b    bitb   vss    vss
    Mk p 2   0.15 bitb vstore g      vstore
    Ml n 1   0.15 bitb g      vss    vss
    Mp p 2   0.3  g    vstore top    vstore
    Mu n 8   0.15 vref top    bias   vss
    Md n 1   0.15 g    bias   vss    vss
}
set device_gap 1.5

proc strap_records {names from columns shares} {
    set rest 1.0
    set x $from
    foreach cx $columns share $shares {
        foreach name $names {
            record_segment $name m3 1.6 [format %.3f [expr {abs($cx - $x) * $rest * $rest}]]
        }
        set rest [expr {$rest - $share}]
        set x $cx
    }
}

proc slice {bit} {
    global axis drivers vss_trunk vstore_trunk vref_trunk
    set top [dict get $::slice_top $bit]
    set nf [expr {2 << $bit}]
    set half [expr {0.24 * $nf + 0.115}]
    set first_edge [expr {$axis - $half}]
    set last_edge [expr {$axis + $half}]
    set x0 [expr {$axis - 0.57 - 0.24 * $nf}]
    set y0 [expr {$top - 15}]
    lassign [bus_y $bit] bus0 bus1
    set pa [list pa$bit.bank.xms]
    set pb [list pb$bit.bank.xms]

    # metal2 tracks between the switch and the drivers, and the rails
    set tracks {}
    set y [expr {$top - 15.8}]
    foreach net {bias g vref bitb b} {
        dict set tracks $net [list [expr {$y - 0.5}] $y]
        set y [expr {$y - 0.9}]
    }
    set vss_rail [list [expr {$top - 55.6}] [expr {$top - 54.6}]]
    set rails [dict create vstore [list [expr {$top - 33.0}] [expr {$top - 32.4}]] vss $vss_rail]

    # switch, fingers of 12 um
    place nfet_01v8 switch$bit $x0 $y0 {0 0} w 12 l 0.15 nf $nf viagr 100
    set pad_bottom [list [expr {$y0 + 0.395}] [expr {$y0 + 0.625}]]
    set pad_top [list [expr {$y0 + 12.945}] [expr {$y0 + 13.175}]]
    rect m1 [expr {$x0 - 1.2}] {*}[lrange $pad_bottom 0 0] [expr {[mos_gate $x0 0.15 $nf [expr {$nf - 2}]] + 0.145}] [lindex $pad_bottom 1]
    rect m1 [expr {$x0 - 1.2}] {*}[lrange $pad_top 0 0] [expr {[mos_gate $x0 0.15 $nf [expr {$nf - 1}]] + 0.145}] [lindex $pad_top 1]
    lassign [dict get $tracks g] g0 g1
    rect m1 [expr {$x0 - 1.2}] $g0 [expr {$x0 - 0.97}] [lindex $pad_top 1]
    contact via1 [expr {$x0 - 1.215}] [expr {$g0 + 0.05}] [expr {$x0 - 0.955}] [expr {$g1 - 0.05}]

    # pa on the even columns through a strap along the top, pb on the odd ones along the bottom,
    # each strap doubled on metal3 with via2 along its length
    set pa_strap [list [expr {$y0 + 11.0}] [expr {$y0 + 12.6}]]
    set pb_strap [list [expr {$y0 + 1.0}] [expr {$y0 + 2.6}]]
    rect m2 [expr {$first_edge - 4.0}] {*}[lrange $pa_strap 0 0] $last_edge [lindex $pa_strap 1]
    rect m2 [expr {$first_edge - 4.0}] [expr {$y0 + 7.2}] [expr {$first_edge - 0.8}] [lindex $pa_strap 0]
    rect m2 $first_edge [lindex $pb_strap 0] [expr {$last_edge + 4.0}] [lindex $pb_strap 1]
    rect m2 [expr {$last_edge + 0.8}] [lindex $pb_strap 1] [expr {$last_edge + 4.0}] [expr {$y0 + 6.4}]
    rect m3 [expr {$first_edge - 4.0}] [lindex $pa_strap 0] $last_edge [lindex $pa_strap 1]
    rect m3 $first_edge [lindex $pb_strap 0] [expr {$last_edge + 0.8}] [lindex $pb_strap 1]
    via_parallel $pa via2 [expr {$first_edge - 0.8}] [expr {[lindex $pa_strap 0] + 0.1}] [expr {$last_edge - 0.1}] [expr {[lindex $pa_strap 1] - 0.1}]
    via_parallel $pb via2 [expr {$first_edge + 0.1}] [expr {[lindex $pb_strap 0] + 0.1}] [expr {$last_edge + 0.8}] [expr {[lindex $pb_strap 1] - 0.1}]
    set pa_columns {}
    set pb_columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [mos_column $x0 0.15 $nf $k]
        if {$k % 2 == 0} {
            via_parallel $pa via1 [expr {$cx - 0.13}] [expr {$y0 + 11.1}] [expr {$cx + 0.13}] [expr {$y0 + 12.5}]
            lappend pa_columns $cx
        } else {
            via_parallel $pb via1 [expr {$cx - 0.13}] [expr {$y0 + 1.1}] [expr {$cx + 0.13}] [expr {$y0 + 2.5}]
            lappend pb_columns $cx
        }
    }

    # a strap carries all of the current to its first column and then the share of the fingers
    # beyond each column; the metal2 under the metal3 is left out, so these are upper bounds
    set pa_shares [lrepeat [llength $pa_columns] [expr {2.0 / $nf}]]
    lset pa_shares 0 [expr {1.0 / $nf}]
    lset pa_shares end [expr {1.0 / $nf}]
    strap_records $pa [expr {$first_edge - 0.9}] $pa_columns $pa_shares
    strap_records $pb [expr {$last_edge + 0.8}] [lreverse $pb_columns] [lrepeat [llength $pb_columns] [expr {2.0 / $nf}]]

    # pa drops from its bus through a stacked via3 and via2, pb through a metal3 riser
    via_parallel $pa via2 [expr {$first_edge - 3.9}] [expr {$y0 + 7.3}] [expr {$first_edge - 0.9}] [expr {$y0 + 12.5}]
    rect m3 [expr {$first_edge - 4.0}] [expr {$y0 + 7.2}] [expr {$first_edge - 0.8}] [expr {$y0 + 12.6}]
    via $pa via3 [expr {$first_edge - 3.9}] [expr {$y0 + 7.3}] [expr {$first_edge - 0.9}] [expr {$y0 + 12.5}]
    via_parallel $pb via2 [expr {$last_edge + 0.9}] [expr {$y0 + 1.1}] [expr {$last_edge + 3.9}] [expr {$y0 + 6.3}]
    rect m3 [expr {$last_edge + 0.8}] [expr {$y0 + 1.0}] [expr {$last_edge + 4.0}] [expr {$y0 + 12.6}]
    record_segment [lindex $pb 0] m3 3.2 [expr {7.3 - 2.6}]
    via $pb via3 [expr {$last_edge + 0.9}] [expr {$y0 + 7.3}] [expr {$last_edge + 3.9}] [expr {$y0 + 12.5}]

    # switch guard ring to the rfn resistor's ring
    rect m1 [expr {$last_edge + 0.4}] [expr {$y0 + 3.0}] [expr {$axis + $::centre_half + 0.1}] [expr {$y0 + 3.5}]

    # buses and bias resistors, mirrored
    set w $::resistor_width
    lassign [dict get $::resistor_segments $bit] segments length
    set device [format "res_high_po_%sp%s" {*}[split [format %.2f $w] .]]
    set ring_right [res_right 0 $w $segments]
    set xr [expr {$axis - $::centre_half - $ring_right}]
    set yr [expr {$top - 8.0 - $length}]
    set head [expr {$yr + $length + 2.8}]
    foreach ::mirror {0 1} side {rfp rfn} {
        set node [expr {$::mirror ? "pb" : "pa"}]
        route [list $node$bit.bank.xms] m4 [expr {min([track_left $bit], $xr)}] $bus0 [expr {$first_edge - 0.8}] $bus1
        place $device r${side}$bit $xr $yr [list -0.085 $ring_right] \
            w $w l $length nx $segments viagl 100 viagr 100

        # segments in series, outer top head on the bus and inner top head to bias
        for {set k 0} {$k < $segments - 1} {incr k} {
            set c0 [res_centre $xr $w $k]
            set c1 [res_centre $xr $w [expr {$k + 1}]]
            if {$k % 2 == 0} {
                rect m1 $c0 [expr {$yr + 1.0}] $c1 [expr {$yr + 2.3}]
            } else {
                rect m1 $c0 [expr {$head + 0.2}] $c1 [expr {$head + 1.5}]
            }
        }
        set outer [res_centre $xr $w 0]
        set tap [list $node$bit.bank.xr$node$bit]
        via $tap via1 [expr {$outer - 0.13}] $head [expr {$outer + 0.13}] [expr {$head + 1.7}]
        route $tap m2 [expr {$outer - 0.4}] $head [expr {$outer + 0.4}] [expr {$head + 1.7}]
        via $tap via2 [expr {$outer - 0.4}] $head [expr {$outer + 0.4}] [expr {$head + 1.7}]
        route $tap m3 [expr {$outer - 0.4}] $head [expr {$outer + 0.4}] [expr {$head + 1.7}]
        via $tap via3 [expr {$outer - 0.4}] $head [expr {$outer + 0.4}] [expr {$head + 1.7}]
        set inner [res_centre $xr $w [expr {$segments - 1}]]
        contact via1 [expr {$inner - 0.13}] $head [expr {$inner + 0.13}] [expr {$head + 1.7}]
        rect m2 [expr {$inner - 0.2}] [expr {$head + 0.4}] [expr {$axis - 10.0}] [expr {$head + 1.3}]
        rect m2 [expr {$axis - 10.5}] [lindex [dict get $tracks bias] 0] [expr {$axis - 10.0}] [expr {$head + 1.3}]

        # guard ring to the vss rail
        rect m1 [expr {$xr - 0.115}] [lindex $vss_rail 0] [expr {$xr + 0.115}] [expr {$yr + 1.0}]
        contact via1 [expr {$xr - 0.13}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {$xr + 0.13}] [expr {[lindex $vss_rail 1] - 0.1}]
    }
    set ::mirror 0

    # drivers and switch bias below the switch
    array unset ::reach
    set ::reach(b) [expr {$axis - 12.5}]
    set ::reach(g) [expr {$x0 - 1.2}]
    set ::reach(vref) [lindex $vref_trunk 1]
    set ::reach(bias) [list [expr {$axis - 10.5}] [expr {$axis + 10.5}]]
    set ::reach(vstore) [lindex $vstore_trunk 0]
    set ::reach(vss) [list [lindex $vss_trunk 0] [expr {2 * $axis - 1}]]
    device_row $bit $drivers [expr {$axis - 10.7}] [expr {$top - 30.5}] $tracks $rails
    draw_lines $tracks $rails
    trunk_contacts $rails [dict get $tracks vref]
    return $tracks
}

# one row of single-finger devices: sources and drains leave sideways, gates rise to metal2 tracks

proc drop {net x y rails} {
    lassign [dict get $rails $net] r0 r1
    rect m1 $x $r0 [expr {$x + 0.23}] $y
    contact via1 [expr {$x - 0.015}] [expr {$r0 + 0.1}] [expr {$x + 0.245}] [expr {$r1 - 0.1}]
    lappend ::reach($net) $x [expr {$x + 0.23}]
}

proc rise {net x y tracks} {
    lassign [dict get $tracks $net] t0 t1
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $t1
    contact via1 [expr {$x - 0.13}] [expr {$t0 + 0.05}] [expr {$x + 0.13}] [expr {$t1 - 0.05}]
    lappend ::reach($net) $x
}

proc device_row {suffix devices x row_y tracks rails} {
    set placed {}
    foreach {name type w l gate west east body} $devices {
        set origin [expr {$x + 0.085}]
        place ${type}fet_01v8 $name$suffix $origin $row_y {0 0} w $w l $l nf 1 viagb 100
        lappend placed [list $origin $type $w $l $gate $west $east $body]
        set x [expr {[mos_right $origin $l 1] + 0.085 + $::device_gap}]
    }

    set jog0 [expr {$row_y + 0.9}]
    set jog1 [expr {$row_y + 1.2}]
    set previous {}
    foreach device $placed {
        lassign $device origin type w l gate west east body
        set left [expr {$origin - 0.085}]
        set west_x [mos_column $origin $l 1 0]
        set gate_x [mos_gate $origin $l 1 0]
        rise $gate $gate_x [mos_top_pad $type $row_y $w] $tracks

        # the unused bottom gate contact is too small alone
        rect m1 [expr {$gate_x - 0.25}] [expr {$row_y + 0.395}] [expr {$gate_x + 0.25}] [expr {$row_y + 0.625}]
        drop $body [expr {$origin + 0.6}] [expr {$row_y + 0.1}] $rails

        if {$previous ne "" && [lindex $previous 2] eq $west} {
            lassign $previous east_x right
            rect m1 [expr {$east_x - 0.115}] $jog0 [expr {$west_x + 0.115}] $jog1
            if {[dict exists $tracks $west]} {
                rise $west [expr {($right + $left) / 2.0}] $jog0 $tracks
            }
        } else {
            if {$previous ne ""} { drop_east $previous $jog0 $jog1 $rails }
            set vx [expr {$left - 0.43}]
            rect m1 $vx $jog0 [expr {$west_x + 0.115}] $jog1
            drop $west $vx $jog1 $rails
        }
        set previous [list [mos_column $origin $l 1 1] [mos_right $origin $l 1] $east]
    }
    drop_east $previous $jog0 $jog1 $rails
}

proc drop_east {previous jog0 jog1 rails} {
    lassign $previous east_x right net
    set vx [expr {$right + 0.2}]
    rect m1 [expr {$east_x - 0.115}] $jog0 [expr {$vx + 0.23}] $jog1
    drop $net $vx $jog1 $rails
}

proc draw_lines {tracks rails} {
    foreach {net span} [concat $tracks $rails] {
        set xs [lsort -real $::reach($net)]
        rect m2 [expr {[lindex $xs 0] - 0.3}] [lindex $span 0] [expr {[lindex $xs end] + 0.3}] [lindex $span 1]
    }
}

proc trunk_contacts {rails vref_span} {
    foreach {net trunk} [list vss $::vss_trunk vstore $::vstore_trunk] {
        lassign [dict get $rails $net] r0 r1
        contact via2 [expr {[lindex $trunk 0] + 0.1}] $r0 [expr {[lindex $trunk 1] - 0.1}] $r1
    }
    lassign $vref_span t0 t1
    contact via2 [expr {[lindex $::vref_trunk 0] + 0.1}] $t0 [expr {[lindex $::vref_trunk 1] - 0.1}] $t1
}

foreach {bit top} $slice_top {
    set slice_tracks($bit) [slice $bit]
}

# reference: 0.42/4 um PMOS over three NMOS diodes, Cref on vref

set reference {
    Mr1 p 0.42 4    vref  vstore vref  vstore
    Mr2 n 0.5  0.15 vref  vref   vmid1 vss
    Mr3 n 0.5  0.15 vmid1 vmid1  vmid2 vss
    Mr4 n 0.5  0.15 vmid2 vmid2  vss   vss
}
set row_y [expr {$reference_top - 6.0}]
set tracks {}
set y [expr {$row_y + 4.5}]
foreach net {vref vmid1 vmid2} {
    dict set tracks $net [list [expr {$y - 0.5}] $y]
    set y [expr {$y - 0.9}]
}
set rails [dict create vstore [list [expr {$row_y - 2.6}] [expr {$row_y - 2.0}]] \
    vss [list [expr {$row_y - 4.2}] [expr {$row_y - 3.2}]]]
array unset reach
set reach(vref) [lindex $vref_trunk 1]
set reach(vmid1) {}
set reach(vmid2) {}
set reach(vstore) [lindex $vstore_trunk 0]
set cref_x [expr {$axis + 13.0}]
set cref_y [expr {$row_y - 7.0}]
set reach(vss) [list [lindex $vss_trunk 0] [expr {$cref_x + 13.6}]]
device_row "" $reference [expr {$axis - 9.5}] $row_y $tracks $rails
draw_lines $tracks $rails
trunk_contacts $rails [dict get $tracks vref]

place cap_mim_m3_1 Cref $cref_x $cref_y {0 11.86} w 10 l 10
rect m4 [lindex $vref_trunk 0] [expr {$cref_y + 4.0}] [expr {$cref_x + 0.6}] [expr {$cref_y + 6.0}]
contact via3 [expr {[lindex $vref_trunk 0] + 0.1}] [expr {$cref_y + 4.1}] [expr {[lindex $vref_trunk 1] - 0.1}] [expr {$cref_y + 5.9}]
lassign [dict get $rails vss] r0 r1
rect m4 [expr {$cref_x + 11.36}] [expr {$cref_y + 1.0}] [expr {$cref_x + 13.6}] $r1
rect m3 [expr {$cref_x + 12.3}] $r0 [expr {$cref_x + 13.5}] $r1
contact via2 [expr {$cref_x + 12.4}] [expr {$r0 + 0.1}] [expr {$cref_x + 13.4}] [expr {$r1 - 0.1}]
contact via3 [expr {$cref_x + 12.4}] [expr {$r0 + 0.1}] [expr {$cref_x + 13.4}] [expr {$r1 - 0.1}]

# trunks and ports

set bottom [lindex [dict get $rails vss] 0]
rect m3 [lindex $vss_trunk 0] $bottom [lindex $vss_trunk 1] -1.5
rect m3 [lindex $vstore_trunk 0] [lindex [dict get $rails vstore] 0] [lindex $vstore_trunk 1] [expr {[lindex $slice_top 1] - 32.4}]
rect m3 [lindex $vref_trunk 0] [expr {$cref_y + 4.0}] [lindex $vref_trunk 1] [lindex [dict get $slice_tracks([lindex $slice_top 0]) vref] 1]

foreach {bit top} $slice_top {
    lassign [dict get $slice_tracks($bit) b] t0 t1
    label_port b$bit [expr {3 + $bit}] m2 [expr {$axis - 12.8}] $t0 [expr {$axis - 12.3}] $t1
}
label_port vstore 7 m3 {*}[lrange $vstore_trunk 0 0] [lindex [dict get $rails vstore] 0] [lindex $vstore_trunk 1] [expr {[lindex [dict get $rails vstore] 0] + 1.0}]
label_port vss 8 m3 {*}[lrange $vss_trunk 0 0] $bottom [lindex $vss_trunk 1] [expr {$bottom + 1.0}]

record_parallel
close $routes
gds write cap_bank.gds
quit -noprompt
