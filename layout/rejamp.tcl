# STOP ON A CLAMPED SIZE
# The generators print a message on stderr and go on with a clamped size, so such a message ends the run.
rename puts generator_puts
proc puts {args} {
    generator_puts {*}$args
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr" &&
        [regexp {must be|can't be|may need to be reduced} [lindex $args end]]} {
        generator_puts stderr "rejamp: a generator clamped a size, stopping"
        exit 1
    }
}

# DRAWING PRIMITIVES
proc ongrid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic names a generated cell by a short hash of its parameters and draws a colliding device into
# the cell already made, so a collision is steered off with an extra parameter that no generator reads.
# A generator that fails prints its error and leaves an empty cell, which is caught here too.
proc place {generator x y args} {
    set name [format U%03d [incr ::unit]]
    for {set variant 0} {1} {incr variant} {
        set parameters [expr {$variant ? [list {*}$args variant $variant] : $args}]
        set expected [magic::gencell_defaults $generator sg13g2 [dict create {*}$parameters]]
        set expected ${generator}_[magic::get_gencell_hash [sg13g2::${generator}_check $expected]]
        if {![dict exists $::made $expected] || [dict get $::made $expected] eq $parameters} break
    }
    dict set ::made $expected $parameters
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sg13g2::$generator $name {*}$parameters
    if {[instance list celldef $name] ne $expected} {error "$generator $args was drawn as [instance list celldef $name]"}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {error "$generator $args drew nothing"}
    select clear
}

# ROW ITEMS
# m: MOS unit {m w l nf inner gate outer}, w a finger, inner and outer the two sets of diffusion columns
# r: rppd bar {r w l top bottom}
# chain: rppd bars in series {chain w l count first last}
# Every item draws itself from its left edge and returns its pins as {net channel x layer y}.
proc mos_width {l nf} {expr {$nf * ($l + 0.38) + 0.3}}

proc item_width {item} {
    switch [lindex $item 0] {
        m {lassign $item kind w l nf; return [mos_width $l $nf]}
        r {lassign $item kind w l; return [expr {$w + 0.4}]}
        chain {lassign $item kind w l count; return [expr {$count * ($w + 0.9) - 0.5}]}
    }
}

proc item_height {item} {
    switch [lindex $item 0] {
        m {return [lindex $item 1]}
        r - chain {return [expr {[lindex $item 2] + 0.5}]}
    }
}

proc draw_mos {type item x ybase} {
    lassign $item kind w l nf inner gate outer
    set xc [expr {$x + [mos_width $l $nf] / 2.0}]
    # A finger narrower than its contacts keeps its gate metal off the contact pads, which the
    # generator's gate strip would otherwise come within 0.15 um of (M1.b).
    set options [list w $w l $l nf $nf guard 0 conn_gates [expr {$w >= 0.3}] topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
    if {$type eq "n"} {
        place sg13_lv_nmos $x [expr {$ybase - 0.37}] {*}$options
    } else {
        place sg13_lv_pmos [expr {$x - 0.31}] [expr {$ybase - 0.37}] {*}$options
    }

    # Each diffusion column rises on metal1 and steps up to metal2 above the fingers, because metal2
    # along the whole column adds to the drain to source coupling of the fingers.
    # Two cuts a column share the current of the output fingers.
    set pins {}
    set yvia [expr {$ybase + $w + 0.25}]
    for {set column 0} {$column <= $nf} {incr column} {
        set xcol [expr {$xc + ($column - $nf / 2.0) * ($l + 0.38)}]
        rect m1 [expr {$xcol - 0.15}] [expr {$ybase + max($w - 0.2, 0.1)}] [expr {$xcol + 0.15}] [expr {$yvia + 0.72}]
        rect via1 [expr {$xcol - 0.1}] $yvia [expr {$xcol + 0.1}] [expr {$yvia + 0.62}]
        lappend pins [list [expr {$column % 2 ? $inner : $outer}] top $xcol m2 [expr {$yvia - 0.05}]]
    }

    # gate via below the strip
    rect m1 [expr {$xc - 0.15}] [expr {$ybase - 0.75}] [expr {$xc + 0.15}] [expr {$ybase - 0.14}]
    pad m1 $xc [expr {$ybase - 0.75}] 0.2
    pad m2 $xc [expr {$ybase - 0.75}] 0.2
    pad via1 $xc [expr {$ybase - 0.75}] 0.1
    lappend pins [list $gate bottom $xc m2 [expr {$ybase - 0.75}]]
    return $pins
}

proc draw_res {item x ybase} {
    lassign $item kind w l top bottom
    set xc [expr {$x + 0.2 + $w / 2.0}]
    set yc [expr {$ybase + $l / 2.0}]

    # the generator's box sits 0.2 um left of and 0.18 um below its drawing
    place rppd [expr {$xc - $w / 2.0}] [expr {$yc - $l / 2.0 - 0.43}] w $w l $l bar 0 guard 0
    lappend ::resistors [list [ongrid [expr {$xc - $w / 2.0 - 0.2}]] [ongrid [expr {$yc - $l / 2.0 - 0.61}]] \
        [ongrid [expr {$xc + $w / 2.0 + 0.2}]] [ongrid [expr {$yc + $l / 2.0 + 0.61}]]]
    return [list [list $top top $xc m2 [expr {$yc + $l / 2.0 + 0.24}]] \
        [list $bottom bottom $xc m2 [expr {$yc - $l / 2.0 - 0.24}]]]
}

# Series bars joined alternately at the top and the bottom
proc draw_chain {item x ybase} {
    lassign $item kind w l count first last
    for {set bar 0} {$bar < $count} {incr bar} {
        set ends [draw_res [list r $w $l top bottom] [expr {$x + $bar * ($w + 0.9)}] $ybase]
        lassign [lindex $ends 0] - - xtop - ytop
        lassign [lindex $ends 1] - - xbottom - ybottom
        if {$bar == 0} {
            set pins [list [list $first bottom $xbottom m2 $ybottom]]
        } else {
            set y [expr {$bar % 2 ? $ytop : $ybottom}]
            rect m2 [expr {$xprevious - 0.2}] [expr {$y - 0.2}] [expr {$xtop + 0.2}] [expr {$y + 0.2}]
        }
        set xprevious $xtop
    }
    if {$count % 2} {
        lappend pins [list $last top $xtop m2 $ytop]
    } else {
        lappend pins [list $last bottom $xbottom m2 $ybottom]
    }
    return $pins
}

# TRACKS
proc track_width {net} {
    if {[dict exists $::wide $net]} {return [lindex [dict get $::wide $net] 0]}
    return 0.3
}

proc spine_width {net} {
    if {[dict exists $::wide $net]} {return [lindex [dict get $::wide $net] 1]}
    return 0.4
}

# Nets that must stay light take the tracks next to the devices, then the other nets of the half
# circuits, then the nets that both halves share
proc rank {net} {
    set index [lsearch $::near $net]
    if {$index >= 0} {return $index}
    set index [lsearch $::order $net]
    return [expr {([dict exists $::sides $net] ? 100 : 200) + $index}]
}

proc by_rank {a b} {expr {[rank $a] - [rank $b]}}

# Widens the reach {x1 x2} of a net in a dict
proc reach {name net x1 x2} {
    upvar $name extents
    if {[dict exists $extents $net]} {
        lassign [dict get $extents $net] old1 old2
        set x1 [expr {min($x1, $old1)}]
        set x2 [expr {max($x2, $old2)}]
    }
    dict set extents $net [list $x1 $x2]
}

# a track's reach, out to its spine
proc span {extents net} {
    lassign [dict get $extents $net] x1 x2
    set xs [dict get $::spine $net]
    set half [expr {[spine_width $net] / 2.0 + 0.2}]
    return [list [expr {min($x1, $xs - $half)}] [expr {max($x2, $xs + $half)}]]
}

# Stacks one channel's tracks upward from y, nearest the devices first, and returns {top {net y ...}}.
# The rank lists read the same backwards with the sides swapped, so each half circuit meets the
# mirror image of the other's neighbours. Two halves whose tracks would not overlap share a level,
# which keeps their stubs equally long. A wider space parts the rank groups, where that symmetry breaks.
proc channel {extents y side} {
    set levels {}
    set placed {}
    foreach net [lsort -command by_rank [dict keys $extents]] {
        if {$net in $placed} continue
        set level [list $net]
        set partner [swap $net]
        if {$partner ne $net && [dict exists $extents $partner]} {
            lassign [span $extents $net] a1 a2
            lassign [span $extents $partner] b1 b2
            if {$a2 + 0.5 < $b1 || $b2 + 0.5 < $a1} {lappend level $partner}
        }
        lappend placed {*}$level
        lappend levels $level
    }
    if {$side eq "lower"} {set levels [lreverse $levels]}

    set tracks {}
    set group {}
    foreach level $levels {
        set net [lindex $level 0]
        if {$group ne {} && [rank $net] / 100 != $group} {set y [expr {$y + 0.9}]}
        set group [expr {[rank $net] / 100}]
        set h [track_width $net]
        foreach member $level {dict set tracks $member [expr {$y + 0.3 + $h / 2.0}]}
        set y [expr {$y + 0.3 + $h}]
    }
    return [list [expr {$y + 0.3}] $tracks]
}

# Tap strip on vss or vdd with metal1 to metal3 along it
proc rail {type x1 x2 y} {
    if {$type eq "n"} {
        lassign {psd psc vss} diffusion contact net
    } else {
        lassign {nsd nsc vdd} diffusion contact net
    }
    rect $diffusion $x1 $y $x2 [expr {$y + 1.0}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.36}]
    rect m1 $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.95}]
    rect m2 $x1 [expr {$y + 0.55}] $x2 [expr {$y + 1.45}]
    rect m3 $x1 [expr {$y + 1.0}] $x2 [expr {$y + 1.6}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y + 0.6}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y + 1.1}] [expr {$x2 - 0.2}] [expr {$y + 1.3}]
    lappend ::tracks [list $net $x1 $x2 [expr {$y + 1.3}] 0.6]
}

# ROWS
# A row, from y up: tap strip (device rows only), gate channel, the items centred on x = 0, and the
# diffusion channel. Gates and the lower terminals go down, diffusion and upper terminals go up.
# Returns the top of the row.
proc row_width {items} {
    set total -0.4
    foreach item $items {set total [expr {$total + [item_width $item] + 0.4}]}
    return $total
}

proc row {type items y} {
    set total [row_width $items]
    set height 0.0
    foreach item $items {set height [expr {max($height, [item_height $item])}]}
    set rail_net [dict get {n vss p vdd r {}} $type]
    if {$rail_net ne ""} {
        rail $type [expr {-$total / 2.0 - 1.0}] [expr {$total / 2.0 + 1.0}] $y
        set yrail [expr {$y + 1.0}]
        set y [expr {$y + 1.6}]
        if {$type eq "p"} {lappend ::wells [expr {-$total / 2.0 - 1.5}] [expr {$y - 2.1}] [expr {$total / 2.0 + 1.5}]}
    }

    # lower channel first: its nets come from the items, less the gates tied to the strip below
    set lower {}
    set x [expr {-$total / 2.0}]
    foreach item $items {
        set x2 [expr {$x + [item_width $item]}]
        switch [lindex $item 0] {
            m {set nets [lindex $item 5]}
            r {set nets [lindex $item 4]}
            chain {set nets [lrange $item 4 [expr {[lindex $item 3] % 2 ? 4 : 5}]]}
        }
        foreach net $nets {
            if {$net ne $rail_net} {reach lower $net $x $x2}
        }
        set x [expr {$x2 + 0.4}]
    }
    # the gate tracks keep as far from the strip's metal3 as the upper tracks do from the next row's
    lassign [channel $lower [expr {$y + 1.0}] lower] y lower_tracks
    set ybase [expr {$y + 0.9}]

    set pins {}
    set x [expr {-$total / 2.0}]
    set ::half_width [expr {max($::half_width, $total / 2.0 + 1.5)}]
    foreach item $items {
        switch [lindex $item 0] {
            m {lappend pins {*}[draw_mos $type $item $x $ybase]}
            r {lappend pins {*}[draw_res $item $x $ybase]}
            chain {lappend pins {*}[draw_chain $item $x $ybase]}
        }
        set x [expr {$x + [item_width $item] + 0.4}]
    }
    set upper {}
    foreach pin $pins {
        lassign $pin net side xpin
        if {$side eq "top"} {reach upper $net $xpin $xpin}
    }
    lassign [channel $upper [expr {$ybase + $height + 1.0}] upper] ytop upper_tracks
    if {$type eq "p"} {lappend ::wells $ytop}

    # stubs from the pins to their tracks
    set reach [dict create]
    foreach pin $pins {
        lassign $pin net side xpin layer ypin
        if {$net ni $::order} {error "net $net has no place in the spine order"}
        if {$side eq "bottom" && $net eq $rail_net} {
            rect m2 [expr {$xpin - 0.1}] $yrail [expr {$xpin + 0.1}] $ypin
            continue
        }
        set tracks [expr {$side eq "top" ? $upper_tracks : $lower_tracks}]
        set ytrack [dict get $tracks $net]
        set half [expr {max(0.1, [track_width $net] / 2.0 - 0.1)}]
        set yend [expr {$side eq "top" ? $ytrack + $half + 0.05 : $ytrack - $half - 0.05}]
        rect $layer [expr {$xpin - 0.1}] [expr {min($ypin, $yend)}] [expr {$xpin + 0.1}] [expr {max($ypin, $yend)}]
        rect [expr {$layer eq "m2" ? "via2" : "via3"}] [expr {$xpin - 0.1}] [expr {$ytrack - $half}] \
            [expr {$xpin + 0.1}] [expr {$ytrack + $half}]
        dict lappend reach "$net $ytrack" $xpin
    }
    dict for {key xs} $reach {
        lassign $key net ytrack
        lappend ::tracks [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ytrack [track_width $net]]
    }
    return $ytop
}

# Swaps the two sides of the differential half circuits, for a row mirrored about x = 0
proc mirror {items} {
    set swapped {}
    foreach item [lreverse $items] {
        lappend swapped [lmap word $item {swap $word}]
    }
    return $swapped
}

proc swap {net} {
    if {[dict exists $::sides $net]} {return [dict get $::sides $net]}
    return $net
}

proc repeat {count args} {
    set items {}
    for {set index 0} {$index < $count} {incr index} {lappend items {*}$args}
    return $items
}

# CAPACITORS
# MIM units in rows beside the devices, mirrored about x = 0. Below each row a TopMetal1 strap takes
# the top plates and a metal5 strap the bottom plates across the devices to their spines.
proc cap_row {left right y} {
    set count [llength $left]
    if {$count != [llength $right]} {error "$left and $right differ in count"}
    lassign [device [lindex $left 0]] - - values
    set side [dict get $values w]
    set plate [expr {$y + 6.0}]
    foreach mirror {-1 1} names [list $left $right] {
        foreach name $names {
            lassign [device $name] nets - values
            if {[dict get $values w] != $side || [dict get $values l] != $side} {error "$name is no square of $side um"}
            if {$nets ne [lindex [device [lindex $names 0]] 0]} {error "$name differs from its row in its nets"}
        }
        lassign [lindex [device [lindex $names 0]] 0] top bottom
        # The metal5 bottom plates are wider than 10 um and run beside each other for their whole
        # height, so they keep 0.6 um apart (Mn.f) although they share a net.
        set gap 0.6
        set pitch [expr {$side + 1.2 + $gap}]
        set outer [expr {$mirror * ($::cap_edge + $count * $pitch - $gap)}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$mirror > 0 ? $::cap_edge + $index * $pitch : -$::cap_edge - ($index + 1) * $pitch + $gap}]
            place cap_cmim $x $plate w $side l $side
            rect m5 [expr {$x + 1.0}] [expr {$y + 3.4}] [expr {$x + 2.0}] [expr {$plate + 0.5}]
            rect m6 [expr {$x + $side - 1.8}] [expr {$y + 1.0}] [expr {$x + $side - 0.16}] [expr {$plate + 3.0}]
        }
        foreach {layer net y1 y2} [list m5 $bottom 3.4 4.4 m6 $top 1.0 2.64] {
            set xs [dict get $::spine $net]
            set inner [expr {$xs - $mirror * 0.82}]
            rect $layer [expr {min($outer, $inner)}] [expr {$y + $y1}] [expr {max($outer, $inner)}] [expr {$y + $y2}]
            set ymid [expr {$y + ($y1 + $y2) / 2.0}]
            if {$layer eq "m5"} {
                rect via4 [expr {$xs - max(0.1, [spine_width $net] / 2.0 - 0.1)}] [expr {$ymid - 0.4}] \
                    [expr {$xs + max(0.1, [spine_width $net] / 2.0 - 0.1)}] [expr {$ymid + 0.4}]
            } else {
                rect m5 [expr {$xs - 0.45}] [expr {$ymid - 0.95}] [expr {$xs + 0.45}] [expr {$ymid + 0.45}]
                pad via5 $xs $ymid 0.31
                pad via4 $xs [expr {$ymid - 0.7}] 0.1
            }
            lappend ::tracks [list $net $xs $xs $ymid 0 strap]
        }
    }
    return [expr {$plate + $side + 1.2}]
}

# SPINES
# Each net has one metal4 spine in the central band. Its tracks meet it with via3 and its cap straps with via4.
proc spine_positions {} {
    set x 0.0
    set previous {}
    foreach net $::order {
        if {$previous ne {}} {
            set x [expr {$x + ($net in $::apart || $previous in $::apart ? 1.6 : 0.4)}]
        }
        set ws [spine_width $net]
        dict set ::spine $net [expr {$x + $ws / 2.0}]
        set x [expr {$x + $ws}]
        set previous $net
    }
    dict for {net xs} $::spine {dict set ::spine $net [expr {$xs - $x / 2.0}]}
}

proc spines {} {
    foreach net $::order {
        set xs [dict get $::spine $net]
        set ws [spine_width $net]
        set ys {}
        foreach track $::tracks {
            lassign $track tnet x1 x2 ytrack h kind
            if {$tnet ne $net} continue
            if {$kind ne "strap"} {
                set x1 [expr {min($x1, $xs - $ws / 2.0)}]
                set x2 [expr {max($x2, $xs + $ws / 2.0)}]
                rect m3 [expr {$x1 - 0.2}] [expr {$ytrack - $h / 2.0}] [expr {$x2 + 0.2}] [expr {$ytrack + $h / 2.0}]
                set half [expr {max(0.1, $h / 2.0 - 0.1)}]
                rect via3 [expr {$xs - max(0.1, $ws / 2.0 - 0.1)}] [expr {$ytrack - $half}] \
                    [expr {$xs + max(0.1, $ws / 2.0 - 0.1)}] [expr {$ytrack + $half}]
            }
            lappend ys [expr {$ytrack - $h / 2.0 - 0.6}] [expr {$ytrack + $h / 2.0 + 0.6}]
        }
        if {$ys eq {}} {error "net $net has no track"}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        rect m4 [expr {$xs - $ws / 2.0}] $y1 [expr {$xs + $ws / 2.0}] $y2

        # pins in the schematic's port order, inner nets labelled by name
        box values [ongrid [expr {$xs - 0.1}]]um [ongrid [expr {$y2 - 0.3}]]um [ongrid [expr {$xs + 0.1}]]um [ongrid [expr {$y2 - 0.1}]]um
        label $net c m4
        set index [lsearch $::ports $net]
        if {$index >= 0} {
            select area label
            port make [expr {$index + 1}]
        }
    }
}

# EXTBLOCK
# Magic writes rppd without EXTBlock (111/0), and without it the kit sees no resistor. The boxes
# are added to the top cell of the written GDS, whose database unit is 1 nm.
proc add_extblock {file top boxes} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set position 0
    set inside 0
    set insert -1
    while {$position + 4 <= [string length $data]} {
        binary scan [string range $data $position [expr {$position + 3}]] Suc length type
        if {$length < 4} break
        if {$type == 6} {
            set name [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"]
            set inside [expr {$name eq $top}]
        }
        if {$type == 7 && $inside} {
            set insert $position
            break
        }
        incr position $length
    }
    if {$insert < 0} {error "no structure $top in $file"}
    set records ""
    foreach area $boxes {
        lassign [lmap value $area {expr {round($value * 1000)}}] x1 y1 x2 y2
        append records [binary format Scc 4 8 0] [binary format SccS 6 13 2 111] [binary format SccS 6 14 2 0] \
            [binary format Scc 44 16 3] [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
            [binary format Scc 4 17 0]
    }
    set channel [open $file wb]
    puts -nonewline $channel [string range $data 0 [expr {$insert - 1}]]$records[string range $data $insert end]
    close $channel
}

# NETS
set ports {inp inn outp outn sensep sensen vcm ibias1 ibias2 wide vdd vss}
set order {
    outp lower_p comp_p comp_switch_p comp_main_p drive_p sink_p fold_p ref_tailp sense_tailp sensep inp
    ibias1 branch_bias pcascode_bias ncascode_bias tail pair_mirror vdd vss wide wide_b
    quiet_bias quiet ibias2 vcm cm_sense cm_ref cm_slow slow_ref sense_copy
    inn sensen sense_tailn ref_tailn fold_n sink_n drive_n comp_main_n comp_switch_n comp_n lower_n outn
}
set near {outp lower_p comp_p sink_p inp drive_p fold_p tail fold_n drive_n inn sink_n comp_n lower_n outn}
set sides {}
foreach {left right} {outp outn lower_p lower_n comp_p comp_n comp_switch_p comp_switch_n comp_main_p comp_main_n
                      drive_p drive_n sink_p sink_n fold_p fold_n ref_tailp ref_tailn sense_tailp sense_tailn
                      sensep sensen inp inn} {
    dict set sides $left $right
    dict set sides $right $left
}

# the half-circuit nets of both lists must read the same backwards with the sides swapped
foreach list {order near} {
    set halves [lmap net [set $list] {if {[dict exists $sides $net]} {set net} else continue}]
    if {[lmap net [lreverse $halves] {swap $net}] ne $halves} {error "the $list list is not symmetric"}
}

# track and spine widths; the output stage carries up to 5 mA a side
set wide {vdd {3.0 4.0} vss {3.0 4.0} outp {2.0 3.0} outn {2.0 3.0}}

# The drive spines ran beside the comp_main spines for most of the cell's height, which put 17 fF
# on each drive node, so they keep 1.6 um to their neighbours.
set apart {drive_p drive_n}

# SCHEMATIC
# Sizes, finger counts and nets are read from cells/rejamp.sp, so the rows below only say where
# each device goes, and a resized device is drawn again by rerunning the script.
proc read_schematic {file} {
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    set devices {}
    foreach line $lines {
        set line [lindex [split $line "\$"] 0]
        if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} continue
        set nets {}
        set values {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=([0-9.]+)(u?)$} $word -> key number micro]} {
                if {$key in {w l} && $micro ne "u"} {error "$name: write $key in um"}
                dict set values $key $number
            } elseif {[string first = $word] >= 0} {
                error "$name: cannot read $word"
            } else {
                lappend nets $word
            }
        }
        dict set devices $name [list [lrange $nets 0 end-1] [lindex $nets end] $values]
    }
    return $devices
}

# Sizes go to the generators without trailing zeros, which the resistor generator misreads
proc number {value} {regsub {\.?0+$} [format %.3f $value] ""}

proc device {name} {
    if {![dict exists $::devices $name]} {error "$name is not in the schematic"}
    dict set ::drawn $name 1
    return [dict get $::devices $name]
}

proc ng {name} {dict get [lindex [device $name] 2] ng}

# One unit of nf fingers, its drain on the inner columns
proc unit {name nf} {
    lassign [device $name] nets model values
    lassign $nets drain gate source
    set width [number [expr {[dict get $values w] / double([dict get $values ng])}]]
    return [list m $width [dict get $values l] $nf $drain $gate $source]
}

# Fingers of a device (all by default) as two-finger units and a single one if odd
proc fingers {name {count {}}} {
    if {$count eq {}} {set count [ng $name]}
    set items [repeat [expr {$count / 2}] [unit $name 2]]
    if {$count % 2} {lappend items [unit $name 1]}
    return $items
}

# Half of an even device, for rows whose other half is the same list reversed
proc half {name} {
    if {[ng $name] % 2} {error "$name needs an even finger count"}
    return [fingers $name [expr {[ng $name] / 2}]]
}

# A finger of the same size with every terminal on its rail
proc dummy {name} {
    lassign [unit $name 1] kind w l
    set rail [expr {[lindex [device $name] 1] eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    return [list m $w $l 1 $rail $rail $rail]
}

# Common centroid by two-finger units, A B B A
proc centroid {a b} {
    if {[ng $a] != [ng $b] || [ng $a] % 4} {error "$a and $b need equal finger counts in fours"}
    return [repeat [expr {[ng $a] / 4}] [unit $a 2] [unit $b 2] [unit $b 2] [unit $a 2]]
}

# Half the fingers of a and of b in turn, for the left half of a row reflected about x = 0 without
# a swap, so that each device has its centroid on the centre line. An odd finger is left to the caller.
proc interleave {a b} {
    if {[ng $a] != [ng $b]} {error "$a and $b need equal finger counts"}
    set count [expr {[ng $a] / 2}]
    set items {}
    for {set index 0} {$index < $count / 2} {incr index} {lappend items [unit $a 2] [unit $b 2]}
    if {$count % 2} {lappend items [unit $a 1] [unit $b 1]}
    return $items
}

# The odd fingers of a and b, side by side on the centre line
proc odd {a b} {
    if {[ng $a] % 2 == 0} {return {}}
    return [list [unit $a 1] [unit $b 1]]
}

proc resistor {name {bars 1}} {
    lassign [device $name] nets model values
    lassign $nets first last
    set w [dict get $values w]
    set l [dict get $values l]
    if {$bars == 1} {return [list r $w $l $first $last]}
    return [list chain $w [number [expr {double($l) / $bars}]] $bars $first $last]
}

# LAYOUT
# Magic carries on after a script error, so every error ends the run here with a non-zero exit.
if {[catch {
    set devices [read_schematic cells/rejamp.sp]
    set drawn {}

    # ROWS OF DEVICES
    # A list named half is the left half of its row. The right half is the same list reflected,
    # which keeps each device about the centre line, or mirrored with the sides swapped.
    set pair_row [concat [list [dummy XMinp]] [fingers XMreplicap] [centroid XMinp XMinn] [fingers XMreplican] [list [dummy XMinn]]]

    # the two tails share every terminal, so their fingers are drawn as one device
    if {[lindex [device XMtailp] 0] ne [lindex [device XMtailn] 0]} {error "the tails no longer share their nets"}
    set tail_row [concat [list [dummy XMtailp]] [fingers XMtailp [expr {[ng XMtailp] + [ng XMtailn]}]] [list [dummy XMtailn]]]

    # the compensation switches sit at the ends of the sink and fold rows, one side each
    set switch_n_half [concat [list [dummy XMcompswnp]] [fingers XMcompswnp] [fingers XMcompholdp]]
    set sink_half [concat [list [dummy XMsinkp]] [half XMncascodep] [half XMncascoden] [half XMsinkcmp] [half XMsinkcmn] \
        [half XMsinkp] [half XMsinkn]]
    set sink_row [concat $switch_n_half $sink_half [fingers XMwideinvn] [lreverse $sink_half] [mirror $switch_n_half]]

    set cmfb_half [concat [list [dummy XMcmsensep]] [fingers XMcmtailsensep] [fingers XMcmtailrefp] [centroid XMcmsensep XMcmrefp] \
        [list [dummy XMcmsensep]]]
    set cmfb_row [concat $cmfb_half [mirror $cmfb_half]]

    set out_n_half [concat [list [dummy XMoutnp]] [fingers XMoutnp] [list [dummy XMoutnp]]]
    set out_n_middle {}
    foreach name {XMbias1 XMbranchrefn XMpcascoderefn XMncascoderef XMsensediode XMslowsink XMquiet XMquietrefn XMbias2} {
        lappend out_n_middle {*}[fingers $name]
    }
    set out_n_row [concat $out_n_half $out_n_middle [mirror $out_n_half]]

    # The odd top fingers and the single-finger branch devices of the two sides stand together in the middle
    set top_half [concat [list [dummy XMtopp]] [interleave XMtopp XMtopn] [half XMpairmirror]]
    set top_middle [concat [fingers XMbranchp] [odd XMtopp XMtopn] [fingers XMbranchn]]
    set top_row [concat $top_half $top_middle [lreverse $top_half]]

    set out_p_half [concat [list [dummy XMoutpp]] [fingers XMoutpp] [list [dummy XMoutpp]]]
    set p_middle [concat [list [dummy XMcmloadsense]] [centroid XMcmloadsense XMcmloadref] [list [dummy XMcmloadsense]]]
    foreach name {XMslowsource XMslowref XMsensecopy XMquietref XMquietfeed XMbranchref XMncascoderefp XMpcascoderef XMwideinvp} {
        lappend p_middle {*}[fingers $name]
    }
    set out_p_row [concat $out_p_half [mirror $out_p_half]]

    set switch_p_half [concat [list [dummy XMcompswpp]] [fingers XMcompswpp]]
    set fold_half [concat [list [dummy XMcmslowp]] [interleave XMcmslowp XMcmslown] [interleave XMcmtopp XMcmtopn] \
        [list [dummy XMpcascodep]] [interleave XMpcascodep XMpcascoden]]
    set fold_row [concat $switch_p_half $fold_half $p_middle [lreverse $fold_half] [mirror $switch_p_half]]

    set resistor_half [list [resistor XRholdp 20] [resistor XRzerop] [resistor XRzeromainp] [resistor XRcmdegenp]]
    set resistor_row [concat $resistor_half [list [resistor XRslowref 10]] [mirror $resistor_half]]

    # MIM units, left and right of the devices
    set cap_rows {
        {XCslow1 XCslow2} {XCslow3 XCslow4}
        {XCslow5 XCslow6} {XCslow7 XCslow8}
        {XCcompp1} {XCcompn1}
        {XCcompp2} {XCcompn2}
        {XCsplitp1 XCsplitp2} {XCsplitn1 XCsplitn2}
    }

    # A device that no row takes would only show as an LVS mismatch. A mirrored half draws the n twin
    # of each p device, which must then be its exact mirror image.
    dict for {name -} $devices {
        if {[dict exists $drawn $name] || $name in [concat {*}$cap_rows]} continue
        set twin [regsub {n$} $name p]
        if {![dict exists $drawn $twin]} {error "$name has no place in any row"}
        lassign [device $twin] nets model values
        if {[device $name] ne [list [lmap net $nets {swap $net}] $model $values]} {error "$name is no mirror image of $twin"}
    }

    # DRAWING
    set unit 0
    set made {}
    set tracks {}
    set resistors {}
    set wells {}
    load rejamp
    box values 0 0 0 0

    set half_width 0.0
    spine_positions

    set y 0.0
    foreach {type items} [list n $out_n_row n $sink_row n $cmfb_row n $tail_row n $pair_row] {
        set y [row $type $items $y]
    }
    set y [expr {$y + 1.5}]
    foreach {type items} [list p $top_row p $fold_row p $out_p_row] {
        set y [row $type $items $y]
    }

    # the 20 um output fingers need a tie above them as well
    set edge [expr {[row_width $out_p_row] / 2.0 + 1.0}]
    rail p -$edge $edge $y
    lappend wells [expr {-$edge - 0.5}] [expr {$y - 0.5}] [expr {$edge + 0.5}] [expr {$y + 1.5}]
    set y [expr {$y + 1.6}]
    set y [row r $resistor_row [expr {$y + 1.5}]]
    foreach {x1 y1 x2 y2} $wells {rect nwell $x1 $y1 $x2 $y2}

    set cap_edge [expr {$half_width + 2.0}]
    set y 0.0
    foreach {left right} $cap_rows {
        set y [cap_row $left $right $y]
    }
    spines

    file mkdir build/layout
    select top cell
    gds write build/layout/rejamp.gds
    add_extblock build/layout/rejamp.gds rejamp $resistors
} message]} {
    generator_puts stderr "rejamp: $message"
    exit 1
}
quit -noprompt
