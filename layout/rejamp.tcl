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
proc snap {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {generator x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator [format U%03d [incr ::unit]] {*}$args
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
    if {$type eq "n"} {
        place sg13_lv_nmos $x [expr {$ybase - 0.37}] w $w l $l nf $nf guard 0 conn_gates 1 topc 0 botc 1 viagate 0
    } else {
        place sg13_lv_pmos [expr {$x - 0.31}] [expr {$ybase - 0.37}] w $w l $l nf $nf guard 0 conn_gates 1 topc 0 botc 1 viagate 0
    }
    set pins {}
    for {set column 0} {$column <= $nf} {incr column} {
        set xcol [expr {$xc + ($column - $nf / 2.0) * ($l + 0.38)}]
        lappend pins [list [expr {$column % 2 ? $inner : $outer}] top $xcol m2 [expr {$ybase + $w - 0.1}]]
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
    lappend ::resistors [list [snap [expr {$xc - $w / 2.0 - 0.2}]] [snap [expr {$yc - $l / 2.0 - 0.61}]] \
        [snap [expr {$xc + $w / 2.0 + 0.2}]] [snap [expr {$yc + $l / 2.0 + 0.61}]]]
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

proc by_order {a b} {expr {[lsearch $::order $a] - [lsearch $::order $b]}}

# Stacks one channel's tracks upward from y, returns {top {net y ...}}
proc channel {nets y} {
    set tracks {}
    foreach net [lsort -unique -command by_order $nets] {
        set h [track_width $net]
        dict set tracks $net [expr {$y + 0.3 + $h / 2.0}]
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
proc row {type items y} {
    set total -0.4
    set height 0.0
    foreach item $items {
        set total [expr {$total + [item_width $item] + 0.4}]
        set height [expr {max($height, [item_height $item])}]
    }
    set rail_net [dict get {n vss p vdd r {}} $type]
    if {$rail_net ne ""} {
        rail $type [expr {-$total / 2.0 - 1.0}] [expr {$total / 2.0 + 1.0}] $y
        set yrail [expr {$y + 1.0}]
        set y [expr {$y + 1.6}]
        if {$type eq "p"} {lappend ::wells [expr {-$total / 2.0 - 1.5}] [expr {$y - 2.1}] [expr {$total / 2.0 + 1.5}]}
    }

    # lower channel first: its nets come from the items, less the gates tied to the strip below
    set lower {}
    foreach item $items {
        switch [lindex $item 0] {
            m {lappend lower [lindex $item 5]}
            r {lappend lower [lindex $item 4]}
            chain {
                lappend lower [lindex $item 4]
                if {[lindex $item 3] % 2 == 0} {lappend lower [lindex $item 5]}
            }
        }
    }
    set lower [lsearch -all -inline -not -exact $lower $rail_net]
    lassign [channel $lower $y] y lower_tracks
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
        if {[lindex $pin 1] eq "top"} {lappend upper [lindex $pin 0]}
    }
    lassign [channel $upper [expr {$ybase + $height + 0.3}]] ytop upper_tracks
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
proc cap_row {count side nets y} {
    set pitch [expr {$side + 1.6}]
    set plate [expr {$y + 6.0}]
    foreach mirror {-1 1} {top bottom} $nets {
        set outer [expr {$mirror * ($::cap_edge + $count * $pitch - 0.4)}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$mirror > 0 ? $::cap_edge + $index * $pitch : -$::cap_edge - ($index + 1) * $pitch + 0.4}]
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
# Each net has one metal4 spine in the central band, and each of its tracks runs to it and meets it with via3.
proc spine_positions {} {
    set x [expr {-$::band_width / 2.0}]
    foreach net $::order {
        set ws [spine_width $net]
        dict set ::spine $net [expr {$x + $ws / 2.0}]
        set x [expr {$x + $ws + 0.4}]
    }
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
        box values [snap [expr {$xs - 0.1}]]um [snap [expr {$y2 - 0.3}]]um [snap [expr {$xs + 0.1}]]um [snap [expr {$y2 - 0.1}]]um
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
set ports {inp inn outp outn sensep sensen vcm ibias1 ibias2 vdd vss}
set order {
    outp lower_p comp_p drive_p sink_p fold_p ref_tailp sense_tailp sensep inp
    ibias1 branch_bias pcascode_bias ncascode_bias tail pair_mirror vdd vss
    quiet_bias quiet ibias2 vcm cm_sense cm_ref cm_slow sense_copy
    inn sensen sense_tailn ref_tailn fold_n sink_n drive_n comp_n lower_n outn
}
set sides {}
foreach {left right} {outp outn lower_p lower_n comp_p comp_n drive_p drive_n sink_p sink_n fold_p fold_n
                      ref_tailp ref_tailn sense_tailp sense_tailn sensep sensen inp inn} {
    dict set sides $left $right
    dict set sides $right $left
}

# track and spine widths; the output stage carries up to 5 mA a side
set wide {vdd {3.0 4.0} vss {3.0 4.0} outp {2.0 3.0} outn {2.0 3.0}}
set band_width -0.4
foreach net $order {set band_width [expr {$band_width + [spine_width $net] + 0.4}]}

# DEVICES
# Unit lists are written for the left half where a row is mirrored.
set pair_a {m 10 0.5 2 fold_p inp tail}
set pair_b {m 10 0.5 2 fold_n inn tail}
set pair_dummy {m 10 0.5 1 vss vss vss}
set pair_row [concat [list $pair_dummy {m 10 0.5 1 pair_mirror inp tail}] \
    [repeat 5 $pair_a $pair_b $pair_b $pair_a] [list {m 10 0.5 1 pair_mirror inn tail} $pair_dummy]]

# the two tails share every terminal, so their fingers alternate freely
set tail_dummy {m 8 1 1 vss vss vss}
set tail_row [concat [list $tail_dummy] [repeat 21 {m 8 1 2 tail ibias1 vss}] [list $tail_dummy]]

set sink_dummy {m 8 1 1 vss vss vss}
set sink_half [list $sink_dummy {m 10 0.3 2 drive_p ncascode_bias sink_p} {m 10 0.3 2 drive_n ncascode_bias sink_n} \
    {m 6.5 1 2 sink_p ibias2 vss} {m 6.5 1 2 sink_n ibias2 vss} {m 8 1 1 sink_p ibias1 vss} {m 8 1 1 sink_n ibias1 vss}]
set sink_row [concat $sink_half [lreverse $sink_half]]

set cmfb_dummy {m 7.5 0.5 1 vss vss vss}
set cmfb_half [list $cmfb_dummy {m 6 1 2 sense_tailp ibias2 vss} {m 6 1 2 ref_tailp ibias2 vss} \
    {m 7.5 0.5 2 cm_sense sensep sense_tailp} {m 7.5 0.5 2 cm_ref vcm ref_tailp} \
    {m 7.5 0.5 2 cm_ref vcm ref_tailp} {m 7.5 0.5 2 cm_sense sensep sense_tailp} $cmfb_dummy]
set cmfb_row [concat $cmfb_half [mirror $cmfb_half]]

set out_n_dummy {m 10 0.13 1 vss vss vss}
set out_n_middle [list {m 8 1 1 ibias1 ibias1 vss} {m 8 1 1 branch_bias ibias1 vss} {m 8 1 1 pcascode_bias ibias1 vss} \
    {m 0.5 0.3 1 ncascode_bias ncascode_bias vss} {m 4 4 1 sense_copy sense_copy vss} {m 4 4 1 cm_slow sense_copy vss} \
    {m 6 0.13 1 quiet quiet vss} {m 8 1 1 quiet_bias ibias2 vss} {m 8 1 1 ibias2 ibias2 vss}]
set out_n_half [concat [list $out_n_dummy] [repeat 12 {m 10 0.13 2 outp lower_p vss}] [list $out_n_dummy]]
set out_n_row [concat $out_n_half $out_n_middle [mirror $out_n_half]]

set out_p_half [concat [list {m 20 0.13 1 vdd vdd vdd}] [repeat 12 {m 20 0.13 2 outp drive_p vdd}] [list {m 20 0.13 1 vdd vdd vdd}]]
set out_p_middle [list {m 6 1 1 vdd vdd vdd} {m 6 1 2 cm_sense cm_sense vdd} {m 6 1 2 cm_ref cm_ref vdd} \
    {m 6 1 2 cm_ref cm_ref vdd} {m 6 1 2 cm_sense cm_sense vdd} {m 6 1 1 vdd vdd vdd} \
    {m 2.1 1 1 cm_slow cm_ref vdd} {m 2 1 1 sense_copy cm_sense vdd} \
    {m 8 0.5 1 quiet_bias quiet_bias vdd} {m 8 0.5 1 quiet quiet_bias vdd} \
    {m 4 1 1 branch_bias branch_bias vdd} {m 4 1 1 ncascode_bias branch_bias vdd} \
    {m 0.8 0.5 1 pcascode_bias pcascode_bias vdd}]
set out_p_row [concat $out_p_half $out_p_middle [mirror $out_p_half]]

set top_a {m 10 1 2 fold_p pair_mirror vdd}
set top_b {m 10 1 2 fold_n pair_mirror vdd}
set top_dummy {m 10 1 1 vdd vdd vdd}
set top_half [concat [list $top_dummy {m 10 1 1 fold_p pair_mirror vdd}] [repeat 2 $top_a $top_b $top_b $top_a] \
    [list $top_a $top_b $top_a]]
set top_row [concat $top_half [list {m 10 1 2 pair_mirror pair_mirror vdd}] [mirror $top_half]]

set fold_dummy {m 10 1 1 vdd vdd vdd}
set fold_half [concat [list $fold_dummy {m 8 1 1 fold_p branch_bias vdd} {m 10 1 2 fold_p cm_sense vdd}] \
    [repeat 3 {m 10 1 2 fold_p cm_slow vdd}] [list {m 10 0.3 1 vdd vdd vdd}] \
    [repeat 2 {m 10 0.3 2 drive_p pcascode_bias fold_p} {m 10 0.3 2 drive_n pcascode_bias fold_n}]]
set fold_row [concat $fold_half [mirror $fold_half]]

set resistor_half [list {chain 0.5 9.5 20 lower_p quiet} {r 2 2.9 drive_p comp_p} {r 0.5 9.4 sense_tailp ref_tailp}]
set resistor_row [concat $resistor_half [mirror $resistor_half]]

set cap_rows {
    {2 25.44 {drive_p lower_p drive_n lower_n}}
    {2 23.32 {outp comp_p outn comp_n}}
    {2 28.82 {cm_slow vdd cm_slow vss}}
    {2 28.82 {cm_slow vdd cm_slow vss}}
    {2 28.82 {cm_slow vdd cm_slow vss}}
    {2 28.82 {cm_slow vdd cm_slow vss}}
}

# LAYOUT
if {[catch {
    set unit 0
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
    foreach {type items} [list p $top_row p $out_p_row p $fold_row] {
        set y [row $type $items $y]
    }
    set y [row r $resistor_row [expr {$y + 1.5}]]
    foreach {x1 y1 x2 y2} $wells {rect nwell $x1 $y1 $x2 $y2}

    set cap_edge [expr {$half_width + 2.0}]
    set y 0.0
    foreach cap $cap_rows {
        set y [cap_row {*}$cap $y]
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
