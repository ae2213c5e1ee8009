# Magic exits 0 after a script error, so the body runs again under catch and an error exits 1.
if {![info exists body_running]} {
    set body_running 1
    if {[catch {source [info script]} message]} {
        puts stderr "[info script]: $message"
        exit 1
    }
}

set out_dir build/layout
file delete -force $out_dir/bl_sec1.gds

# CAPACITOR ARRAYS
# unit size, core width over height, then for each capacitor its name, p-side top and bottom plate,
# n-side top and bottom plate and units per side
set arrays {
    {2.85 1.0 {
        {cint vgn x1p vgp x1n 151}
        {cy   typ byp tyn byn 28}
        {cx   txp bxp txn bxn 22}
        {cl   VSS x1p VSS x1n 120}
    }}
    {2.85 5.0 {
        {cload VSS oap VSS oan 110}
    }}
}

# AMPLIFIER CAPACITORS
# name, top plate, bottom plate, side; the first half forms the upper row
set amplifier_capacitors {
    {ccp oap cms 11} {sap sap sag 11} {sbp sbp sbg 11}
    {ccn oan cms 11} {san san sag 11} {sbn sbn sbg 11}
}

# DEVICES
# name, model, total width, length, drain, gate, source
set devices {
    {tail   pfet_01v8_lvt 192   2    tails vbp  VDD}
    {tailc  pfet_01v8_lvt 160   0.5  tail  vbpc tails}
    {inp    pfet_01v8_lvt 320   0.5  foldn vgp  tail}
    {inn    pfet_01v8_lvt 320   0.5  foldp vgn  tail}
    {psp    pfet_01v8_lvt 144   2    srcp  vbp  VDD}
    {psn    pfet_01v8_lvt 144   2    srcn  vbp  VDD}
    {pcp    pfet_01v8_lvt 240   1    oap   vbpc srcp}
    {pcn    pfet_01v8_lvt 240   1    oan   vbpc srcn}
    {ncp    nfet_01v8_lvt 120   1    oap   vbnc foldp}
    {ncn    nfet_01v8_lvt 120   1    oan   vbnc foldn}
    {sinkp  nfet_01v8_lvt 50    4    foldp vbn  VSS}
    {sinkn  nfet_01v8_lvt 50    4    foldn vbn  VSS}
    {cmp    nfet_01v8_lvt 50    4    foldp cmc  VSS}
    {cmn    nfet_01v8_lvt 50    4    foldn cmc  VSS}

    {cap    nfet_01v8_lvt 1     0.15 oap   p1   sap}
    {can    nfet_01v8_lvt 1     0.15 oan   p1   san}
    {cag    nfet_01v8_lvt 1     0.15 cms   p1   sag}
    {rap    nfet_01v8_lvt 1     0.15 vcmo  p2   sap}
    {ran    nfet_01v8_lvt 1     0.15 vcmo  p2   san}
    {rag    nfet_01v8_lvt 1     0.15 vbn   p2   sag}
    {cbp    nfet_01v8_lvt 1     0.15 oap   p2   sbp}
    {cbn    nfet_01v8_lvt 1     0.15 oan   p2   sbn}
    {cbg    nfet_01v8_lvt 1     0.15 cms   p2   sbg}
    {rbp    nfet_01v8_lvt 1     0.15 vcmo  p1   sbp}
    {rbn    nfet_01v8_lvt 1     0.15 vcmo  p1   sbn}
    {rbg    nfet_01v8_lvt 1     0.15 vbn   p1   sbg}
    {capp   pfet_01v8_lvt 2     0.35 oap   p1b  sap}
    {canp   pfet_01v8_lvt 2     0.35 oan   p1b  san}
    {rapp   pfet_01v8_lvt 2     0.35 vcmo  p2b  sap}
    {ranp   pfet_01v8_lvt 2     0.35 vcmo  p2b  san}
    {cbpp   pfet_01v8_lvt 2     0.35 oap   p2b  sbp}
    {cbnp   pfet_01v8_lvt 2     0.35 oan   p2b  sbn}
    {rbpp   pfet_01v8_lvt 2     0.35 vcmo  p1b  sbp}
    {rbnp   pfet_01v8_lvt 2     0.35 vcmo  p1b  sbn}

    {syp    nfet_01v8_lvt 3     0.15 yp    p1   byp}
    {sypr   nfet_01v8_lvt 3     0.15 vcmo  p2   byp}
    {syn    nfet_01v8_lvt 3     0.15 yn    p1   byn}
    {synr   nfet_01v8_lvt 3     0.15 vcmo  p2   byn}
    {sxp    nfet_01v8_lvt 3     0.15 x2p   p1   bxp}
    {sxpr   nfet_01v8_lvt 3     0.15 vcmo  p2   bxp}
    {sxn    nfet_01v8_lvt 3     0.15 x2n   p1   bxn}
    {sxnr   nfet_01v8_lvt 3     0.15 vcmo  p2   bxn}
    {sypp   pfet_01v8_lvt 6     0.35 yp    p1b  byp}
    {syprp  pfet_01v8_lvt 6     0.35 vcmo  p2b  byp}
    {synp   pfet_01v8_lvt 6     0.35 yn    p1b  byn}
    {synrp  pfet_01v8_lvt 6     0.35 vcmo  p2b  byn}
    {sxpp   pfet_01v8_lvt 6     0.35 x2p   p1b  bxp}
    {sxprp  pfet_01v8_lvt 6     0.35 vcmo  p2b  bxp}
    {sxnp   pfet_01v8_lvt 6     0.35 x2n   p1b  bxn}
    {sxnrp  pfet_01v8_lvt 6     0.35 vcmo  p2b  bxn}
    {typ    nfet_01v8_lvt 1.5   0.15 typ   p1e  vgp}
    {typr   nfet_01v8_lvt 1.5   0.15 typ   p2e  vcmi}
    {tyn    nfet_01v8_lvt 1.5   0.15 tyn   p1e  vgn}
    {tynr   nfet_01v8_lvt 1.5   0.15 tyn   p2e  vcmi}
    {txp    nfet_01v8_lvt 1.5   0.15 txp   p1e  vgp}
    {txpr   nfet_01v8_lvt 1.5   0.15 txp   p2e  vcmi}
    {txn    nfet_01v8_lvt 1.5   0.15 txn   p1e  vgn}
    {txnr   nfet_01v8_lvt 1.5   0.15 txn   p2e  vcmi}
}

# ROWS, TOP TO BOTTOM
# well net, end dummies, then groups of finger width (0: the whole device), fingers per unit and devices;
# the devices of a group are interdigitated in a common-centroid order
set rows {
    {VDD  1 {12 2 tail} {10 2 tailc}}
    {tail 1 {10 2 inp inn}}
    {VDD  1 {12 2 psp psn} {12 2 pcp pcn}}
    {VSS  1 {10 2 ncp ncn} {12.5 1 sinkp sinkn cmp cmn}}
    {VSS  0 {0 1 cap can cag rap ran rag cbp cbn cbg rbp rbn rbg
                 syp sypr syn synr sxp sxpr sxn sxnr typ typr tyn tynr txp txpr txn txnr}}
    {VDD  0 {0 1 capp canp rapp ranp cbpp cbnp rbpp rbnp
                 sypp syprp synp synrp sxpp sxprp sxnp sxnrp}}
}

# PORTS
set ports {VDD VSS yp yn x2p x2n x1p x1n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e}
set wide_nets {VDD VSS}

# ROUTING PITCHES
set bus_pitch 0.6
set bus_width 0.3
set spine_pitch 0.7
set spine_width 0.3
set wide_width 1.0


# HELPERS
proc snapped {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [snapped [expr {min($x0, $x1)}]]
    set xb [snapped [expr {max($x0, $x1)}]]
    set ya [snapped [expr {min($y0, $y1)}]]
    set yb [snapped [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts carry their own metal pads, wide enough on every side for the enclosure rules.
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.34
    square via3 $x $y 0.32
}

proc generated_cell {gencell params} {
    set p [dict merge [sky130::${gencell}_defaults] $params]
    set p [sky130::${gencell}_check $p]
    set name ${gencell}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sky130::${gencell}_draw $p
        property library sky130
        property gencell $gencell
        property parameters $p
        popstack
    }
    return $name
}

proc place {cell instance x y {orientation 0}} {
    set xs [snapped $x]
    set ys [snapped $y]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${xs}um ${ys}um
    identify $instance
}

proc tap_ring {polarity cx cy gw gh} {
    if {$polarity eq "p"} {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $kind {full_metal 1 viagl 100 viagr 100}]
    set xs [snapped $cx]
    set ys [snapped $cy]
    box values ${xs}um ${ys}um ${xs}um ${ys}um
    sky130::guard_ring $gw $gh $params
}

# Buses are collected first and drawn last: bus_touch holds the x extent of each net on each track.
proc bus_point {net y x} {
    global bus_touch
    set key "$net $y"
    if {[info exists bus_touch($key)]} {
        lassign $bus_touch($key) x0 x1
        set bus_touch($key) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set bus_touch($key) [list $x $x]
    }
}

proc track_positions {top nets pitch} {
    set positions {}
    set y $top
    foreach net $nets {
        dict set positions $net $y
        set y [expr {$y - $pitch}]
    }
    return $positions
}

# each source/drain stub up to its net's track in the channel, and every track out to the spine side
proc drop_to_tracks {tracks stubs nets x_left} {
    foreach {net x y} $stubs {
        set yt [dict get $tracks $net]
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yt - 0.16}]
        via1 $x $yt
        bus_point $net $yt $x
    }
    foreach net $nets {bus_point $net [dict get $tracks $net] $x_left}
}


# SETUP
file mkdir $out_dir
drc off
snap internal
cellname create bl_sec1
load bl_sec1
box values 0 0 0 0

# Everything left of this x is the spine field, filled once every net's buses are known.
set x_left 0.0
set y_cursor 0.0


# ARRAY PLACEMENT
# The diagonal that p takes alternates from orbit to orbit, so that p and n units interleave.
proc orbit_members {i j} {
    global core_rows core_columns
    set mi [expr {$core_columns - 1 - $i}]
    set mj [expr {$core_rows - 1 - $j}]
    if {($i + $j) % 2} {
        return [list [list $mi $j] [list $i $mj] [list $i $j] [list $mi $mj]]
    }
    return [list [list $i $j] [list $mi $mj] [list $mi $j] [list $i $mj]]
}

# plates of one array position; the outer rows and columns of the drawn array are the dummy ring
proc unit_plates {column row} {
    global owner side core_rows core_columns
    set i [expr {$column - 1}]
    set j [expr {$row - 1}]
    if {$i < 0 || $j < 0 || $i >= $core_columns || $j >= $core_rows} {return {VSS VSS}}
    if {![info exists owner([list $i $j])]} {return {VSS VSS}}
    lassign $owner([list $i $j]) name half
    lassign $side($name) ptop pbottom ntop nbottom
    if {$half eq "p"} {return [list $ptop $pbottom]}
    return [list $ntop $nbottom]
}


# CAPACITOR ROWS
# Two rows face one channel of m2 tracks: bottom plates, VSS, then top plates, in an order that flips
# from pair to pair. Plates reach their tracks on m4 and drop through a via stack. The lower row is
# mirrored so that no two m4 stubs share an x.
set keepout 1.59

# p nets, then their n partners in reverse, so that each side sees the same neighbours
proc mirrored_order {nets} {
    set others {}
    set positive {}
    set negative {}
    foreach net $nets {
        set stem [string range $net 0 end-1]
        if {[string index $net end] eq "p" && [lsearch $nets ${stem}n] >= 0} {
            lappend positive $net
            lappend negative ${stem}n
        } elseif {!([string index $net end] eq "n" && [lsearch $nets ${stem}p] >= 0)} {
            lappend others $net
        }
    }
    return [concat $others $positive [lreverse $negative]]
}

proc capacitor_pair {cell w l upper lower x_start prefix flip} {
    global y_cursor bus_pitch keepout
    set plate_w [expr {$w + 1.86}]
    set plate_h [expr {$l + 0.4}]
    set pitch [expr {$plate_w + 1.2}]

    set bottoms {}
    set tops {}
    foreach plates [concat $upper $lower] {
        lassign $plates top bottom
        if {$bottom ne "VSS"} {lappend bottoms $bottom}
        if {$top ne "VSS"} {lappend tops $top}
    }
    set vss_used 0
    foreach plates [concat $upper $lower] {
        if {[lsearch $plates VSS] >= 0} {set vss_used 1}
    }
    set bottoms [mirrored_order [lsort -unique $bottoms]]
    set tops [mirrored_order [lsort -unique $tops]]
    if {$flip} {
        set bottoms [lreverse $bottoms]
        set tops [lreverse $tops]
    }
    set nets $bottoms
    if {$vss_used} {lappend nets VSS}
    set nets [concat $nets $tops]

    set y_upper [expr {$y_cursor - $plate_h / 2.0}]
    set channel_top [expr {$y_cursor - $plate_h - $keepout}]
    set tracks [track_positions $channel_top $nets $bus_pitch]
    set channel_bottom [expr {$channel_top - ([llength $nets] - 1) * $bus_pitch - $keepout}]
    set y_lower [expr {$channel_bottom - $plate_h / 2.0}]

    # Plate and contact offsets are those of the kit's MIM generator about its origin.
    set top_offset [expr {-0.73}]
    set bottom_offset [expr {$w / 2.0 + 0.67}]
    set top_edge [expr {$l / 2.0 - 0.195}]
    set bottom_edge [expr {$l / 2.0 + 0.14}]

    set column 0
    foreach plates $upper {
        set xc [expr {$x_start + $plate_w / 2.0 + $column * $pitch}]
        place $cell ${prefix}u$column $xc $y_upper
        lassign $plates top bottom
        foreach {net offset edge half} [list $top $top_offset $top_edge 0.25 $bottom $bottom_offset $bottom_edge 0.24] {
            set x [expr {$xc + $offset}]
            set yt [dict get $tracks $net]
            rect m4 [expr {$x - $half}] [expr {$y_upper - $edge + 0.01}] [expr {$x + $half}] [expr {$yt - 0.2}]
            via3 $x $yt
            via2 $x $yt
            bus_point $net $yt $x
        }
        incr column
    }
    set column 0
    foreach plates $lower {
        set xc [expr {$x_start + $plate_w / 2.0 + $column * $pitch}]
        place $cell ${prefix}l$column $xc $y_lower h
        lassign $plates top bottom
        foreach {net offset edge half} [list $top $top_offset $top_edge 0.25 $bottom $bottom_offset $bottom_edge 0.24] {
            set x [expr {$xc - $offset}]
            set yt [dict get $tracks $net]
            rect m4 [expr {$x - $half}] [expr {$y_lower + $edge - 0.01}] [expr {$x + $half}] [expr {$yt + 0.2}]
            via3 $x $yt
            via2 $x $yt
            bus_point $net $yt $x
        }
        incr column
    }
    set x_end [expr {$x_start + [llength $upper] * $pitch}]
    foreach net $nets {bus_point $net [dict get $tracks $net] $x_end}
    set y_cursor [expr {$y_lower - $plate_h / 2.0 - 1.2}]
}

# CAPACITOR ARRAYS
set x_array 0.0
set array_index 0
foreach array_spec $arrays {
    lassign $array_spec unit_size array_aspect capacitors
    set prefix [expr {$array_index ? "a${array_index}c" : "c"}]
    set total 0
    foreach c $capacitors {incr total [expr {2 * [lindex $c 5]}]}
    set unit_cell [generated_cell sky130_fd_pr__cap_mim_m3_1 [list w $unit_size l $unit_size nx 1 ny 1]]
    set plate_w [expr {$unit_size + 1.86}]
    set plate_h [expr {$unit_size + 0.4}]
    set column_pitch [expr {$plate_w + 1.2}]

    # core rows and columns even, so that every position has three mirror images
    set core_rows [expr {2 * int(ceil(sqrt($total * $column_pitch / ($array_aspect * 9.0)) / 2.0))}]
    set core_columns [expr {2 * int(ceil($total / double($core_rows) / 2.0))}]
    while {$core_rows * $core_columns < $total} {incr core_columns 2}

    # Orbits of four mirror positions about the centre, innermost first; p takes one diagonal pair, n the other.
    set orbits {}
    for {set i [expr {$core_columns / 2}]} {$i < $core_columns} {incr i} {
        for {set j [expr {$core_rows / 2}]} {$j < $core_rows} {incr j} {
            set x [expr {$i - ($core_columns - 1) / 2.0}]
            set y [expr {$j - ($core_rows - 1) / 2.0}]
            set r [expr {hypot($x * $column_pitch, $y * 9.0)}]
            lappend orbits [list $r $i $j]
        }
    }
    set orbits [lsort -real -index 0 $orbits]

    # Odd counts take half an orbit each, nearest the centre, so that their centroid error stays within one unit.
    array unset owner
    set halves {}
    foreach c $capacitors {
        set name [lindex $c 0]
        set need($name) [expr {[lindex $c 5] / 2}]
        set full($name) $need($name)
        set side($name) [lrange $c 1 4]
        if {[lindex $c 5] % 2} {lappend halves $name}
    }
    set orbit_index 0
    while {[llength $halves] > 0} {
        lassign [lindex $orbits $orbit_index] r i j
        lassign [orbit_members $i $j] a b c d
        set first [lindex $halves 0]
        set owner($a) [list $first p]
        set owner($b) [list $first n]
        set halves [lrange $halves 1 end]
        if {[llength $halves] > 0} {
            set second [lindex $halves 0]
            set owner($c) [list $second p]
            set owner($d) [list $second n]
            set halves [lrange $halves 1 end]
        }
        incr orbit_index
    }

    # Whole orbits go to the capacitor furthest behind its share, so that every capacitor spans every radius.
    for {} {$orbit_index < [llength $orbits]} {incr orbit_index} {
        set best ""
        set best_share 2.0
        foreach c $capacitors {
            set name [lindex $c 0]
            if {$need($name) == 0} continue
            set share [expr {1.0 - $need($name) / double($full($name))}]
            if {$share < $best_share} {
                set best $name
                set best_share $share
            }
        }
        if {$best eq ""} break
        lassign [lindex $orbits $orbit_index] r i j
        lassign [orbit_members $i $j] a b c d
        set owner($a) [list $best p]
        set owner($b) [list $best p]
        set owner($c) [list $best n]
        set owner($d) [list $best n]
        incr need($best) -1
    }

    # map and centroids, capital letters for the p side
    set letters {}
    foreach c $capacitors {lappend letters [lindex $c 0] [string index [lindex $c 0] end]}
    for {set j [expr {$core_rows - 1}]} {$j >= 0} {incr j -1} {
        set line ""
        for {set i 0} {$i < $core_columns} {incr i} {
            if {[info exists owner([list $i $j])]} {
                lassign $owner([list $i $j]) name half
                set letter [dict get $letters $name]
                append line [expr {$half eq "p" ? [string toupper $letter] : $letter}]
            } else {
                append line .
            }
        }
        puts "map $prefix $line"
    }
    foreach c $capacitors {
        set name [lindex $c 0]
        foreach half {p n} {
            set sx 0.0
            set sy 0.0
            set n 0
            foreach key [array names owner] {
                if {$owner($key) ne [list $name $half]} continue
                lassign $key i j
                set sx [expr {$sx + $i - ($core_columns - 1) / 2.0}]
                set sy [expr {$sy + $j - ($core_rows - 1) / 2.0}]
                incr n
            }
            if {$n != [lindex $c 5]} {error "$name$half: $n units placed, [lindex $c 5] wanted"}
            puts [format "centroid %s%s %d units, offset %.3f %.3f pitches" $name $half $n [expr {$sx / $n}] [expr {$sy / $n}]]
        }
    }

    set array_rows [expr {$core_rows + 2}]
    set array_columns [expr {$core_columns + 2}]
    puts "array $prefix: $array_columns x $array_rows units of $unit_size um, core $core_columns x $core_rows"
    for {set pair [expr {$array_rows / 2 - 1}]} {$pair >= 0} {incr pair -1} {
        set upper {}
        set lower {}
        for {set column 0} {$column < $array_columns} {incr column} {
            lappend upper [unit_plates $column [expr {2 * $pair + 1}]]
            lappend lower [unit_plates $column [expr {2 * $pair}]]
        }
        capacitor_pair $unit_cell $unit_size $unit_size $upper $lower $x_array $prefix${pair} [expr {$pair % 2}]
    }
    incr array_index
}


# AMPLIFIER CAPACITORS
set upper {}
set lower {}
set half [expr {([llength $amplifier_capacitors] + 1) / 2}]
set size [lindex $amplifier_capacitors 0 3]
foreach c $amplifier_capacitors {
    lassign $c name top bottom edge
    if {$edge != $size} {error "$name: amplifier capacitors must share one size"}
    if {[llength $upper] < $half} {lappend upper [list $top $bottom]} else {lappend lower [list $top $bottom]}
}
set big_cell [generated_cell sky130_fd_pr__cap_mim_m3_1 [list w $size l $size nx 1 ny 1]]
capacitor_pair $big_cell $size $size $upper $lower $x_array cm 0


# DEVICE ROWS
array unset device
foreach d $devices {
    lassign $d name model width length drain gate source
    set device($name) [list sky130_fd_pr__$model $width $length $drain $gate $source]
}

proc strip_pitch {length} {return [expr {$length + 0.29}]}

# Units of a row in drawing order: model, finger width, length, fingers, drain, gate, source.
proc row_units {row} {
    global device
    lassign $row rail dummies
    set units {}
    set row_polarity ""
    foreach group [lrange $row 2 end] {
        set names [lrange $group 2 end]
        lassign $group finger fingers
        set count ""
        foreach name $names {
            lassign $device($name) model width length
            set wf [expr {$finger > 0 ? $finger : $width}]
            if {abs($wf * 100 - round($wf * 100)) > 1e-6} {error "$name: finger width $wf um is off the 10 nm grid"}
            set n [expr {$width / ($wf * $fingers)}]
            if {abs($n - round($n)) > 1e-6} {error "$name: $width um is not a whole number of units"}
            set n [expr {int(round($n))}]
            if {$count ne "" && $count != $n} {error "group $names: unequal unit counts"}
            if {$row_polarity eq ""} {set row_polarity [polarity $model]}
            if {[polarity $model] ne $row_polarity} {error "$name: mixed polarity in one row"}
            set count $n
        }
        lassign $device([lindex $names 0]) model width length
        set wf [expr {$finger > 0 ? $finger : $width}]
        if {$dummies} {lappend units [list $model $wf $length $fingers $rail $rail $rail]}
        for {set i 0} {$i < $count} {incr i} {
            set order [expr {$i % 2 ? [lreverse $names] : $names}]
            foreach name $order {
                lassign $device($name) model width length drain gate source
                set wf [expr {$finger > 0 ? $finger : $width}]
                lappend units [list $model $wf $length $fingers $drain $gate $source]
            }
        }
        if {$dummies} {lappend units [list $model $wf $length $fingers $rail $rail $rail]}
    }
    return $units
}

proc polarity {model} {
    return [expr {[string match *pfet* $model] ? "p" : "n"}]
}

# Strip and gate pad positions of the kit's transistor generator with top gate contacts, about its
# origin. They were read from its output, so a change in the generator shows up in DRC or LVS.
proc unit_shape {model w l nf} {
    set shift [expr {[polarity $model] eq "p" ? 0.18 : 0.155}]
    set pad [expr {[polarity $model] eq "p" ? 0.205 : 0.16}]
    set strip_top [expr {$w / 2.0 - $shift}]
    set strip_bottom [expr {-$w / 2.0 - $shift}]
    set pad_bottom [expr {$strip_top + $pad}]
    set pad_top [expr {$pad_bottom + 0.23}]
    set half_width [expr {$nf * [strip_pitch $l] / 2.0 + 0.145}]
    return [list $strip_bottom $strip_top $pad_bottom $pad_top $half_width]
}

# Plan every row first: channel contents decide the heights.
set row_plans {}
foreach row $rows {
    set units [row_units $row]
    set gates {}
    set sds {}
    foreach u $units {
        lassign $u model wf l nf drain gate source
        lappend gates $gate
        lappend sds $drain $source
    }
    lappend sds [lindex $row 0]
    lappend row_plans [list $row $units [lsort -unique $gates] [lsort -unique $sds]]
}

set unit_gap 0.4
set ring_margin 0.6
set channel_margin 0.9
set group_gap 0.9
set y_cursor [expr {$y_cursor - 1.0}]
set previous_sds {}
set previous_bottom $y_cursor
set x_rows [expr {$x_array + 1.0}]
set row_index 0
foreach plan $row_plans {
    lassign $plan row units gates sds
    set rail [lindex $row 0]
    set model0 [lindex $units 0 0]

    # channel above: S/D buses of the row above, then this row's gate buses
    set upper_tracks [track_positions [expr {$previous_bottom - $channel_margin}] $previous_sds $bus_pitch]
    set lower_top [expr {$previous_bottom - $channel_margin - [llength $previous_sds] * $bus_pitch}]
    if {[llength $previous_sds] > 0} {set lower_top [expr {$lower_top - $group_gap + $bus_pitch}]}
    set gate_tracks [track_positions $lower_top $gates $bus_pitch]
    set channel_bottom [expr {$lower_top - ([llength $gates] - 1) * $bus_pitch - $channel_margin}]
    if {$previous_bottom - $channel_bottom < 2.0} {set channel_bottom [expr {$previous_bottom - 2.0}]}
    if {[info exists pending_sd]} {drop_to_tracks $upper_tracks $pending_sd $previous_sds $x_rows}

    # row body: the highest gate pad sets the ring's top, the lowest strip its bottom
    set top_extent -1e9
    set bottom_extent 1e9
    foreach u $units {
        lassign $u model wf l nf
        lassign [unit_shape $model $wf $l $nf] sb st pb pt
        set top_extent [expr {max($top_extent, $pt + 0.05)}]
        set bottom_extent [expr {min($bottom_extent, $sb - 0.13)}]
    }
    set ring_top [expr {$channel_bottom - 0.45}]
    set y0 [expr {$ring_top - $ring_margin - $top_extent}]
    set ring_bottom [expr {$y0 + $bottom_extent - $ring_margin}]

    set x [expr {$x_rows + 1.2}]
    set first_x $x
    set pending_sd {}
    set index 0
    foreach u $units {
        lassign $u model wf l nf drain gate source
        lassign [unit_shape $model $wf $l $nf] sb st pb pt hw
        set xc [expr {$x + $hw}]
        set cell [generated_cell $model [list w $wf l $l nf $nf guard 0 topc 1 botc 0]]
        place $cell r${row_index}_$index $xc $y0

        # gate pads joined, then one stub up to the gate bus
        set p [strip_pitch $l]
        set gh [expr {max($l / 2.0 - 0.02, 0.145)}]
        set gx0 [expr {$xc - ($nf - 1) * $p / 2.0 - $gh}]
        set gx1 [expr {$xc + ($nf - 1) * $p / 2.0 + $gh}]
        rect m1 $gx0 [expr {$y0 + $pb}] $gx1 [expr {$y0 + $pt}]
        set yt [dict get $gate_tracks $gate]
        rect m1 [expr {$xc - 0.115}] [expr {$y0 + $pt - 0.05}] [expr {$xc + 0.115}] [expr {$yt + 0.16}]
        via1 $xc $yt
        bus_point $gate $yt $xc

        # even strips are sources, odd strips drains
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $drain : $source}]
            lappend pending_sd $net $xs [expr {$y0 + $sb + 0.05}]
        }
        set x [expr {$xc + $hw + $unit_gap}]
        incr index
    }
    set last_x [expr {$x - $unit_gap}]
    foreach net $gates {bus_point $net [dict get $gate_tracks $net] $x_rows}

    # tap ring, tied to the rail from its left side
    set ring_left [expr {$first_x - $ring_margin - 0.3}]
    set ring_right [expr {$last_x + $ring_margin + 0.3}]
    tap_ring [polarity $model0] [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_top + $ring_bottom) / 2.0}] \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
    lappend pending_sd $rail $ring_left [expr {($ring_top + $ring_bottom) / 2.0}]

    set previous_sds $sds
    set previous_bottom [expr {$ring_bottom - 0.45}]
    incr row_index
}

# channel under the last row
set upper_tracks [track_positions [expr {$previous_bottom - $channel_margin}] $previous_sds $bus_pitch]
drop_to_tracks $upper_tracks $pending_sd $previous_sds $x_rows
set y_bottom [expr {$previous_bottom - $channel_margin - [llength $previous_sds] * $bus_pitch - $channel_margin}]


# SPINES
# A net with buses in more than one channel gets a vertical m3 spine left of everything.
array unset spans
foreach key [array names bus_touch] {
    lassign $key net y
    lappend spans($net) $y
}
set spine_nets {}
foreach net [lsort [array names spans]] {
    if {[llength $spans($net)] > 1} {lappend spine_nets $net}
}
# The VSS spine keeps the array's top-plate spines away from its bottom-plate spines.
set plate_tops {}
set plate_bottoms {}
foreach array_spec $arrays {
    foreach c [lindex $array_spec 2] {
        lassign $c name ptop pbottom ntop nbottom
        lappend plate_tops $ptop $ntop
        lappend plate_bottoms $pbottom $nbottom
    }
}
set others {}
set bottoms {}
set tops {}
foreach net $spine_nets {
    if {$net eq "VSS"} continue
    if {[lsearch $plate_tops $net] >= 0} {
        lappend tops $net
    } elseif {[lsearch $plate_bottoms $net] >= 0} {
        lappend bottoms $net
    } else {
        lappend others $net
    }
}
set spine_nets [concat [mirrored_order $others] [mirrored_order $bottoms] VSS [mirrored_order $tops]]
set x_spine [expr {$x_left - 1.6}]
array unset spine_x
foreach net [lreverse $spine_nets] {
    set width [expr {[lsearch $wide_nets $net] >= 0 ? $wide_width : $spine_width}]
    set spine_x($net) [expr {$x_spine - $width / 2.0}]
    set ys [lsort -real $spans($net)]
    rect m3 [expr {$spine_x($net) - $width / 2.0}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$spine_x($net) + $width / 2.0}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via2 $spine_x($net) $y
        bus_point $net $y $spine_x($net)
    }
    set x_spine [expr {$x_spine - $width - ($spine_pitch - $spine_width)}]
}

# BUSES
foreach key [array names bus_touch] {
    lassign $key net y
    lassign $bus_touch($key) x0 x1
    set h [expr {$bus_width / 2.0}]
    rect m2 [expr {$x0 - 0.2}] [expr {$y - $h}] [expr {$x1 + 0.2}] [expr {$y + $h}]
}


# PORT LABELS
set port_index 0
foreach net $ports {
    if {[info exists spine_x($net)]} {
        set y [lindex [lsort -real $spans($net)] 0]
        set x $spine_x($net)
        box values [snapped [expr {$x - 0.15}]]um [snapped [expr {$y - 0.15}]]um [snapped [expr {$x + 0.15}]]um [snapped [expr {$y + 0.15}]]um
        label $net c metal3
    } elseif {[info exists spans($net)]} {
        set y [lindex $spans($net) 0]
        lassign $bus_touch([list $net $y]) x0 x1
        box values [snapped [expr {$x0 - 0.2}]]um [snapped [expr {$y - 0.15}]]um [snapped [expr {$x0 + 0.1}]]um [snapped [expr {$y + 0.15}]]um
        label $net c metal2
    } else {
        error "port $net has no wire"
    }
    port make [incr port_index]
}

# INNER NET LABELS
# Labels without ports, so that an extraction of the flattened cell keeps the schematic's net names.
foreach net $spine_nets {
    if {[lsearch $ports $net] >= 0} continue
    set y [lindex [lsort -real $spans($net)] 0]
    set x $spine_x($net)
    box values [snapped [expr {$x - 0.15}]]um [snapped [expr {$y - 0.15}]]um [snapped [expr {$x + 0.15}]]um [snapped [expr {$y + 0.15}]]um
    label $net c metal3
}


# OUTPUT
select top cell
puts "bl_sec1 bbox [box values]"
gds write $out_dir/bl_sec1.gds
quit -noprompt
