# NETLIST and GDS in the environment override the default paths

set netlist build/netlist/lecbiquad_core.spice
set gds build/layout/lecbiquad_core.gds
if {[info exists env(NETLIST)]} {set netlist $env(NETLIST)}
if {[info exists env(GDS)]} {set gds $env(GDS)}

# NETLIST
# Every device size comes from the schematic's netlist, in um.
proc spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-0-9.eE+]+)([fpnum]?)$} $text all number suffix] == 0} {
        error "cannot read value $text"
    }
    if {$suffix ne ""} {set number [expr {$number * [dict get $scale $suffix]}]}
    return [expr {$number * 1e6}]
}

set devices [dict create]
set mim_units [dict create]
set mim_side 0
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {![regexp {^X(\S+)\s+(.*)$} $line all name rest]} continue
    set words [regexp -all -inline {\S+} $rest]
    set nets {}
    set params [dict create]
    set model ""
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word all key value]} {
            dict set params $key $value
        } elseif {$model eq "" && [regexp {^(sg13_|cap_)} $word]} {
            set model $word
        } else {
            lappend nets $word
        }
    }
    if {$model eq "cap_cmim"} {
        regexp {^([^\[]+)} $name all group
        dict lappend mim_units $group [list {*}$nets]
        set mim_side [spice_value [dict get $params w]]
        continue
    }
    set width [spice_value [dict get $params w]]
    set length [spice_value [dict get $params l]]
    set fingers [dict get $params ng]
    dict set devices $name [dict create nets $nets model $model w $width l $length ng $fingers \
        finger [expr {$width / $fingers}]]
}
close $file

proc device {name key} {
    global devices
    if {![dict exists $devices $name]} {error "device $name is not in the netlist"}
    return [dict get $devices $name $key]
}

# GEOMETRY
proc snap {value} {return [expr {round($value / 0.005) * 0.005}]}
proc um {value} {return [format %.3fum [snap $value]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via region with its metal pads; size is the cut region, pad the metal beyond it
proc via {cut lower upper x y {size 0.2} {pad 0.05}} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $pad}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires by centre line and width
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell instance x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $instance
    select clear
}

# Label positions of a generated cell: first column, pitch, diffusion centre, gate pad
proc geometry {cell fingers} {
    load $cell
    set names [expr {$fingers == 1 ? {D S G} : {D0 S1 G0}}]
    set found {}
    foreach name $names {
        findlabel $name
        lappend found {*}[lrange [box values] 0 1]
    }
    lassign $found drain_x drain_y source_x source_y gate_x gate_y
    return [dict create x0 $drain_x pitch [expr {$source_x - $drain_x}] y $drain_y pad $gate_y]
}

# BUS BANDS
# A band is a stack of horizontal Metal3 buses between two device rows. Stubs on Metal2
# come to a bus from above or below and end on it with a via.
set bands [dict create]
set stubs {}
set pitch_bus 0.6
# The filter's nodes keep 0.9 um from their neighbours, the rest 0.3 um. An entry of
# several nets puts them on one track, for buses that lie apart along it.
proc band {name bottom nets} {
    global bands pitch_bus
    set y [expr {$bottom + 0.4}]
    set rows [dict create]
    set wide 0
    foreach entry $nets {
        set node [regexp {^([AB][HL]|IN)[PN]$} [lindex $entry 0]]
        if {$node || $wide} {set y [expr {$y + 0.6}]}
        foreach net $entry {dict set rows $net $y}
        set y [expr {$y + $pitch_bus}]
        set wide $node
    }
    set top [expr {$y - $pitch_bus + 0.4 + 0.6 * $wide}]
    dict set bands $name [dict create y $rows taps [dict create] bottom $bottom top $top]
    return $top
}
proc bus_y {band net} {
    global bands
    return [dict get $bands $band y $net]
}

proc add_tap {band net x} {
    global bands
    set taps [dict get $bands $band taps]
    dict lappend taps $net $x
    dict set bands $band taps $taps
}

# Metal2 stub from (x, from) to the bus, with via pads at both ends. Stubs of other nets
# keep the Metal2 spacing, and stubs of one net either coincide or keep it too.
proc stub_free {net x low high {pads {}}} {
    global stubs
    foreach stub $stubs {
        lassign $stub sx sy1 sy2 snet spads
        set apart [expr {abs($sx - $x)}]
        if {$snet eq $net && $apart < 0.001} continue
        if {$apart >= 0.52} continue
        if {$sy1 < $high + 0.21 && $sy2 > $low - 0.21 && $apart < 0.41} {return 0}
        foreach pad $pads {
            if {$pad - 0.15 < $sy2 + 0.21 && $pad + 0.15 > $sy1 - 0.21 && $apart < 0.46} {return 0}
            foreach other $spads {if {abs($pad - $other) < 0.51} {return 0}}
        }
        foreach pad $spads {if {$pad - 0.15 < $high + 0.21 && $pad + 0.15 > $low - 0.21 && $apart < 0.46} {return 0}}
    }
    return 1
}
proc tap {band net x from} {
    set y [bus_y $band $net]
    stub $net $x $y $from
    via via2 m2 m3 $x $y 0.2 0.05
    add_tap $band $net $x
}

# Buses are drawn last, each from its first tap to its last
proc draw_buses {} {
    global bands
    dict for {name band} $bands {
        dict for {net xs} [dict get $band taps] {
            set y [dict get $band y $net]
            hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.3
        }
    }
}

# STRIPS
# A strip is one diffusion: columns 0 to N carry the nets in columns, finger i lies between
# columns i and i + 1 with gate gates(i). A finger at either end whose gate and columns are
# all one net is a dummy. Drains go up on Metal2, the source net (also the well's or the
# substrate's) runs in a Metal1 band under the strip with its tie, and the gate strap on
# top goes up at a source column. With no drain band the drains are left for the caller
# (info drains), with gate band "-" the gate stays on Metal1, and with no tie the band
# carries the source alone and the caller draws the well.
set strip_count 0
proc strip {model w l columns gates left y source gate_band drain_band {cover 1.0} {tie 1}} {
    global strip_count stubs
    incr strip_count
    set count [llength $gates]
    set first 0
    set last [expr {$count - 1}]
    set dummies {}
    foreach end [list 0 $last] {
        set net [lindex $gates $end]
        if {[lindex $columns $end] eq $net && [lindex $columns [expr {$end + 1}]] eq $net} {
            lappend dummies $end
        }
    }
    if {[lsearch $dummies 0] >= 0} {incr first}
    if {[lsearch $dummies $last] >= 0 && $last > 0} {incr last -1}
    set is_p [string match *pmos $model]
    set base [list w $w l $l viasrc 0 viadrn 0 viagate 0 doports 1 diffcov [expr {round($cover * 100)}]]

    # DEVICES
    # Dummies are fingers of the same cell, their gate pads tied to the outer column
    set cell [magic::gencell_makecell sg13g2::$model {*}$base nf $count topc 1 botc 0]
    set geo [geometry $cell $count]
    load lecbiquad_core
    set pitch [dict get $geo pitch]
    set pad [expr {[dict get $geo pad] - [dict get $geo y]}]
    set xs {}
    for {set column 0} {$column <= $count} {incr column} {lappend xs [expr {$left + $column * $pitch}]}
    place $cell S$strip_count [expr {$left - [dict get $geo x0]}] [expr {$y - [dict get $geo y]}]
    foreach end $dummies {
        set outer [lindex $xs [expr {$end == 0 ? 0 : $count}]]
        set finger [expr {([lindex $xs $end] + [lindex $xs [expr {$end + 1}]]) / 2.0}]
        vwire m1 $outer $y [expr {$y + $pad + 0.085}] 0.26
        set toward [expr {$end == 0 ? 1 : -1}]
        rect m1 [expr {$outer - 0.13 * $toward}] [expr {$y + $pad - 0.085}] [expr {$finger + 0.135 * $toward}] [expr {$y + $pad + 0.085}]
    }

    # SOURCE BAND AND TIE
    set half [expr {max(($w - 0.14) * $cover / 2.0, 0.08)}]
    set band_top [expr {$y - $pad - 0.08}]
    set tie_top [expr {$y - $pad - 0.3}]
    set tie_bottom [expr {$tie_top - 0.3}]
    set x_low [expr {[lindex $xs 0] - 0.15}]
    set x_high [expr {[lindex $xs end] + 0.15}]
    set thick [string match *hv_* $model]
    if {$tie} {
        rect [expr {$is_p ? "nsd" : ($thick ? "hvpsd" : "psd")}] $x_low $tie_top $x_high $tie_bottom
        rect [expr {$is_p ? "nsc" : ($thick ? "hvpsc" : "psc")}] [expr {$x_low + 0.07}] [expr {$tie_top - 0.07}] [expr {$x_high - 0.07}] [expr {$tie_bottom + 0.07}]
    } else {
        set tie_bottom [expr {$band_top - 0.36}]
    }
    rect m1 [expr {[lindex $xs 0] - 0.13}] $band_top [expr {[lindex $xs end] + 0.13}] [expr {$tie_bottom + 0.02}]
    if {$is_p && $tie} {
        rect nwell [expr {$x_low - 0.31}] [expr {$tie_bottom - 0.24}] [expr {$x_high + 0.31}] [expr {$y + max($w / 2.0, 0.15) + 0.31}]
    }

    # COLUMNS
    set drains {}
    for {set column 0} {$column <= $count} {incr column} {
        set net [lindex $columns $column]
        set x [lindex $xs $column]
        if {$net eq $source} {
            if {$half >= 0.15 && $cover < 1.0} {
                # A source contact short of the finger's end comes down to the band on Metal2,
                # which keeps further from the gates than Metal1 would
                set band_y [expr {($band_top + $tie_bottom) / 2.0}]
                rect via1 [expr {$x - 0.1}] [expr {$y - $half + 0.05}] [expr {$x + 0.1}] [expr {$y - $half + 0.25}]
                via via1 m1 m2 $x $band_y 0.2 0.05
                vwire m2 $x [expr {$band_y - 0.15}] [expr {$y - $half + 0.3}] 0.2
                lappend stubs [list $x [expr {$band_y - 0.15}] [expr {$y - $half + 0.3}] $net [list $band_y]]
            } else {
                vwire m1 $x [expr {$y - $half}] $band_top 0.26
            }
            continue
        }
        if {$half >= 0.15} {
            # Drains carry microamps, so one via at the top end does, and the Metal2 above
            # stays off the neighbouring sources
            set v2 [expr {$y + $half - 0.05}]
            set v1 [expr {max($y - $half + 0.05, $v2 - 0.4)}]
        } else {
            set centre [expr {min(0, $pad - 0.45)}]
            set v1 [expr {$y + $centre - 0.1}]
            set v2 [expr {$y + $centre + 0.1}]
            vwire m1 $x [expr {$v1 - 0.08}] [expr {$v2 + 0.08}] 0.26
        }
        rect via1 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
        if {$drain_band eq ""} {
            lappend drains [list $net $x [expr {$v1 + 0.1}]]
        } else {
            tap $drain_band $net $x [expr {$v1 + 0.1}]
        }
    }

    # GATE
    set gate [lindex $gates $first]
    set g1 [expr {([lindex $xs $first] + [lindex $xs [expr {$first + 1}]]) / 2.0 - 0.135}]
    set g2 [expr {([lindex $xs $last] + [lindex $xs [expr {$last + 1}]]) / 2.0 + 0.135}]
    rect m1 $g1 [expr {$y + $pad - 0.085}] $g2 [expr {$y + $pad + 0.085}]
    set candidates {}
    for {set column [expr {$first + 1}]} {$column <= $last} {incr column} {
        if {[lindex $columns $column] eq $source} {lappend candidates $column}
    }
    if {$candidates eq {}} {
        foreach column [list $first [expr {$last + 1}]] {
            if {[lindex $columns $column] eq $source} {lappend candidates $column}
        }
    }
    set pick [lindex $candidates [expr {[llength $candidates] / 2}]]
    set gx [lindex $xs $pick]
    set gate_y [expr {$y + $pad + 0.3}]
    set toward [expr {$pick == $first ? 1 : -1}]
    if {($pick == $first && 0 in $dummies) || ($pick == $last + 1 && $count - 1 in $dummies)} {
        # The column next to a dummy: the strap would touch the dummy's tie, so the gate is
        # taken up beside the column, and its via sits clear above the tie
        set gate_y [expr {$y + $pad + 0.45}]
        rect m1 [expr {$gx + 0.04 * $toward}] [expr {$y + $pad - 0.085}] [expr {$gx + 0.3 * $toward}] [expr {$gate_y + 0.15}]
    } else {
        if {$pick == $first} {set g1 [expr {$gx - 0.15}]}
        if {$pick == $last + 1} {set g2 [expr {$gx + 0.15}]}
        rect m1 $g1 [expr {$y + $pad - 0.085}] $g2 [expr {$y + $pad + 0.085}]
        rect m1 [expr {$gx - 0.15}] [expr {$y + $pad - 0.085}] [expr {$gx + 0.15}] [expr {$y + $pad + 0.45}]
    }
    if {$gate_band ne "-"} {via via1 m1 m2 $gx $gate_y 0.2 0.05}
    if {$gate_band ni {"" -}} {tap $gate_band $gate $gx [expr {$gate_y - 0.15}]}

    set sources {}
    for {set column 0} {$column <= $count} {incr column} {
        if {[lindex $columns $column] eq $source} {lappend sources $column}
    }
    return [dict create xs $xs sources $sources y $y pad $pad left [expr {$x_low - 0.31}] right [expr {$x_high + 0.31}] \
        bottom [expr {$tie_bottom - 0.24}] top [expr {$y + $pad + 0.6}] band_y [expr {($band_top + $tie_bottom) / 2.0}] \
        gate_x $gx gate_y $gate_y drains $drains]
}

# A strip's source band goes down to its bus where no stub from below is in the way, at
# count places spread along the band
proc band_taps {info band net {count 2}} {
    set y [dict get $info band_y]
    set low [expr {[bus_y $band $net] - 0.15}]
    set x1 [expr {[lindex [dict get $info xs] 0] - 1.0}]
    set x2 [expr {[lindex [dict get $info xs] end] + 1.0}]
    set free {}
    for {set step 0} {$x1 + 0.05 * $step <= $x2 + 0.001} {incr step} {
        set x [snap [expr {$x1 + 0.05 * $step}]]
        if {[stub_free $net $x $low [expr {$y + 0.15}] [list $y [expr {$low + 0.15}]]]} {lappend free $x}
    }
    if {$free eq {}} {error "no free place for the band of $net"}
    set picked {}
    for {set i 0} {$i < $count} {incr i} {
        set target [expr {$x1 + ($x2 - $x1) * ($count == 1 ? 0.5 : double($i) / ($count - 1))}]
        set best ""
        foreach x $free {
            if {$best eq "" || abs($x - $target) < abs($best - $target)} {
                set near 0
                foreach p $picked {if {abs($p - $x) < 1.0} {set near 1}}
                if {!$near} {set best $x}
            }
        }
        if {$best ne ""} {lappend picked $best}
    }
    foreach x $picked {
        hwire m1 [lindex [dict get $info xs] 0] $x $y 0.3
        hwire m1 [lindex [dict get $info xs] end] $x $y 0.3
        via via1 m1 m2 $x $y 0.2 0.05
        tap $band $net $x $y
    }
}

# Strip size, before it is drawn: the pitch of its fingers and its height above and below y
proc strip_pitch {model w l} {
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 2 viasrc 0 viadrn 0 viagate 0 doports 1 topc 1 botc 0]
    set geo [geometry $cell 2]
    load lecbiquad_core
    return [list [dict get $geo pitch] [expr {[dict get $geo pad] - [dict get $geo y]}]]
}

# Column order of equal halves A and B: A B B A A B B A ...
proc abba {count} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? 0 : 1}]}
    return $order
}

# Columns and gates of a strip whose source is shared by every pair of fingers. items are the
# drain nets of the full columns (two fingers each), start and end the single-finger drains
# at the ends ("" for none). Dummies sit at both ends.
proc paired {source gate items {start ""} {end ""}} {
    set columns {}
    set gates {}
    if {$start ne ""} {
        lappend columns $start $start $source
        lappend gates $start $gate
    } else {
        lappend columns $source $source
        lappend gates $source
    }
    foreach item $items {
        lappend columns $item $source
        lappend gates $gate $gate
    }
    if {$end ne ""} {
        lappend columns $end $end
        lappend gates $gate $end
    } else {
        lappend columns $source
        lappend gates $source
    }
    return [list $columns $gates]
}

# Strips of one row, left to right, centred on x = 0. Wells of different nodes keep 1.8 um
# apart (NW.b1).
set well_space 1.8
proc row {y specs} {
    global well_space
    set widths {}
    foreach spec $specs {lappend widths [strip_width $spec]}
    set total [expr {[tcl::mathop::+ {*}$widths] + $well_space * ([llength $specs] - 1)}]
    set x [expr {-$total / 2.0}]
    set infos {}
    foreach spec $specs width $widths {
        lappend infos [draw_spec $spec $x $y]
        set x [expr {$x + $width + $well_space}]
    }
    return $infos
}

# Width of a strip with its well margins, and the strip drawn from its left margin at x
proc strip_width {spec} {
    lassign $spec model w l columns
    lassign [strip_pitch $model $w $l] pitch
    return [expr {([llength $columns] - 1) * $pitch + 0.92}]
}
proc draw_spec {spec x y} {
    lassign $spec model w l columns gates source gate_band drain_band cover tie
    if {$cover eq ""} {set cover 1.0}
    if {$tie eq ""} {set tie 1}
    return [strip $model $w $l $columns $gates [expr {$x + 0.46}] $y $source $gate_band $drain_band $cover $tie]
}

# Columns of a switch: source, drain, source ... over its fingers
proc alternate {source drain fingers} {
    set columns [list $source]
    for {set i 1} {$i <= $fingers} {incr i} {lappend columns [expr {$i % 2 ? $drain : $source}]}
    return $columns
}

proc mirror {spec} {
    lset spec 3 [lreverse [lindex $spec 3]]
    lset spec 4 [lreverse [lindex $spec 4]]
    return $spec
}

# Height of a row of strips below and above its diffusion centre
proc row_extent {model w l} {
    lassign [strip_pitch $model $w $l] pitch pad
    return [list [expr {$pad + 0.84}] [expr {$pad + 0.75}]]
}

# The clamps of node P at the row's left end and of node N at its right end
proc with_clamps {specs prefix bank node select band} {
    foreach side {P N} {
        set clamp $prefix$bank$side
        set spec [list sg13_hv_nmos [device $clamp finger] [device $clamp l] [list VSS $node$bank$side] \
            [list $select] VSS $band $band]
        set specs [expr {$side eq "P" ? [linsert $specs 0 $spec] : [linsert $specs end $spec]}]
    }
    return $specs
}

# M2 ROW SPECS
# Side P from its outer end: the segments in one strip, then each segment's SWB with the
# segment's dummy over it (one well on B). Over the strip stand the A clamp and SW, over SWB
# SWA, each in a well of its own. Side N is side P mirrored.
proc side_specs {bank side select} {
    global cover_m2
    set gate A$bank[expr {$side eq "P" ? "N" : "P"}]
    set well B$bank$side
    set node A$bank$side
    set items {}
    foreach k {6 5 4 3 2} {lappend items {*}[lrepeat [expr {[device M2$bank$side$k ng] / 2}] D$bank$side$k]}
    lassign [paired $well $gate $items $node D$bank${side}1] columns gates
    set unit M2$bank${side}0
    set specs [dict create segments [list sg13_lv_pmos [device $unit finger] [device $unit l] $columns $gates $well "" "" $cover_m2]]
    set clamp MCLAMPA$bank$side
    dict set specs clamp [list sg13_hv_nmos [device $clamp finger] [device $clamp l] [list VSS $node] [list $select] VSS ${bank}A ${bank}A]
    foreach k {6 5 4 3 2 1} {
        set bit [expr {$k - 1}]
        set island X$bank$side$k
        foreach {role name source drain line gate_band drain_band} [list \
                sw SW$bank$side$k D$bank$side$k $node DB$bit ${bank}A ${bank}A \
                swa SWA$bank$side$k $island $node D$bit ${bank}A ${bank}A \
                swb SWB$bank$side$k $well $island DB$bit ${bank}D ""] {
            set fingers [device $name ng]
            dict set specs $role$k [list sg13_lv_pmos [device $name finger] [device $name l] [alternate $source $drain $fingers] \
                [lrepeat $fingers $line] $source $gate_band $drain_band]
        }
        set name M2D$bank$side$k
        set fingers [device $name ng]
        dict set specs dummy$k [list sg13_lv_pmos [device $name finger] [device $name l] [lrepeat [expr {$fingers + 3}] $island] \
            [list $island {*}[lrepeat $fingers $gate] $island] $island - "" $cover_m2 0]
    }
    if {$side eq "N"} {
        dict for {role spec} $specs {dict set specs $role [mirror $spec]}
    }
    return $specs
}

# Places of side P's strips from its outer end (r), as role, distance and row. The clamp and
# SW stand packed from the outer end, and the segments under them as far in as they go, so
# that each SW stands near its segment. The unit's drain goes up into a drain column of SW6,
# which is on A as well.
proc side_places {specs pitch} {
    global well_space
    set places [list clamp 0 switch]
    set right [strip_width [dict get $specs clamp]]
    foreach k {6 5 4 3 2 1} {
        set spec [dict get $specs sw$k]
        set r [expr {$right + $well_space}]
        lappend places sw$k $r switch
        set right [expr {$r + [strip_width $spec]}]
        if {$k == 6} {
            set first $r
            set fingers [llength [lindex $spec 4]]
            lassign [strip_pitch {*}[lrange $spec 0 2]] pitch_switch
        }
    }
    set segments [strip_width [dict get $specs segments]]
    set best ""
    for {set j 0} {2 * $j + 1 <= $fingers} {incr j} {
        set s [expr {$first + (2 * $j + 1) * $pitch_switch - $pitch}]
        if {$s >= 0 && $s <= $right - $segments} {set best $s}
    }
    if {$best eq ""} {error "no drain column of SW6 over the unit"}
    lappend places segments $best m2

    # SWA stands centred over its SWB and dummy. Neighbours abut in the M2 well and keep the
    # well spacing in the switch row.
    set r [expr {max($right, $best + $segments) + $well_space}]
    set slack 0
    foreach k {6 5 4 3 2 1} {
        set widths {}
        foreach role {swb dummy swa} {lappend widths [strip_width [dict get $specs $role$k]]}
        lassign $widths swb dummy swa
        set room [expr {max($swb, $dummy, $swa)}]
        if {$k < 6} {set r [expr {$r + max(0, $well_space - $slack - ($room - $swa) / 2.0)}]}
        lappend places swb$k [expr {$r + ($room - $swb) / 2.0}] swb dummy$k [expr {$r + ($room - $dummy) / 2.0}] dummy \
            swa$k [expr {$r + ($room - $swa) / 2.0}] switch
        set r [expr {$r + $room}]
        set slack [expr {($room - $swa) / 2.0}]
    }
    return [list $places $r]
}

# A Metal2 stub of net at x from y1 to y2, kept clear of every other net's stub
proc stub {net x y1 y2} {
    global stubs
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    if {![stub_free $net $x $low $high [list $y1 $y2]]} {error "stub of $net at $x crosses another stub"}
    lappend stubs [list $x $low $high $net [list $y1 $y2]]
    vwire m2 $x $low $high 0.2
}

# A Metal2 stub of net at x from y1 to y2 that lands on Metal1 at y2 through a Via1
proc drop {net x y1 y2} {
    stub $net $x $y1 $y2
    via via1 m1 m2 $x $y2 0.2 0.05
}

# BANK
# Contacts cover part of each wide finger only: the devices carry microamps, and shorter
# source and drain metal couples less to its neighbours and the gates.
set cover_wide 0.15
set cover_m2 0.35
# From the bottom: VDD band, M0 pair, B band, M2 segments, D band, switches, A band, M1 pair,
# and the band of VSS and the inputs.
proc bank {bank bottom} {
    global cover_wide cover_m2 well_space bands stubs
    set select [expr {$bank eq "H" ? "RANGEB" : "RANGE"}]
    set b [band ${bank}V $bottom {VDD VSS}]

    # M0 PAIR AND CLAMPS
    lassign [list [device M0${bank}P finger] [device M0${bank}P l] [device M0${bank}P ng]] w l ng
    lassign [row_extent sg13_lv_pmos $w $l] below above
    set y [expr {$b + 0.3 + $below}]
    set top [band ${bank}B [expr {$y + $above + 0.3}] [list B${bank}P VB$bank B${bank}N $select]]
    if {$ng % 2} {error "M0$bank needs an even finger count"}
    set items {}
    foreach side [abba [expr {$ng / 2}]] {lappend items B$bank[lindex {P N} $side]}
    lassign [paired VDD VB$bank $items] columns gates
    set specs [list [list sg13_lv_pmos $w $l $columns $gates VDD ${bank}B ${bank}B $cover_wide]]
    set specs [with_clamps $specs MCLAMP $bank B $select ${bank}B]
    set m0 [row $y $specs]
    band_taps [lindex $m0 0] ${bank}V VSS 1
    band_taps [lindex $m0 1] ${bank}V VDD 4
    band_taps [lindex $m0 2] ${bank}V VSS 1
    set b $top

    # M2 ROW
    # Each side's segments are contiguous and ordered by size towards the middle of the row,
    # under their own switches. Spread over the row, every segment's drain wire had the
    # row's length, and the capacitance it moves between A and B with the code broke the
    # cutoff's monotonicity. Segment matching does not matter: gm is ID / (n UT) however
    # the current divides. SWB sits lower, its tie in line with the segments', and the dummy
    # over it is wired on Metal1 alone: its source band (X) meets SWB's drains as they go up,
    # so that X reaches its bus from the same row as D, on a like number of stubs.
    set w [device M2${bank}P0 finger]
    set l [device M2${bank}P0 l]
    lassign [row_extent sg13_lv_pmos $w $l] below
    lassign [strip_pitch sg13_lv_pmos $w $l] pitch pad
    lassign [strip_pitch sg13_lv_pmos [device SWB${bank}P1 finger] [device SWB${bank}P1 l]] pitch_swb pad_swb
    lassign [strip_pitch sg13_lv_pmos [device M2D${bank}P1 finger] [device M2D${bank}P1 l]] pitch_dummy pad_dummy
    set y [expr {$b + 0.3 + $below}]
    set rows [dict create m2 $y]
    dict set rows swb [expr {$y - $pad + $pad_swb}]
    dict set rows dummy [expr {[dict get $rows swb] + $pad_swb + $pad_dummy + 1.05}]
    set y_line [expr {max([dict get $rows dummy] + $pad_dummy + 0.45, $y + $pad + 0.93)}]
    set specs [dict create P [side_specs $bank P $select] N [side_specs $bank N $select]]
    lassign [side_places [dict get $specs P] $pitch] places width

    # D BAND
    # A bus of side P and the same one of side N share a track. Each X bus lies next to its D
    # bus, the pairs turned alternately, the largest segments lowest.
    set pairs {}
    foreach k {6 5 4 3 2 1} {
        set pair [list [list D${bank}P$k D${bank}N$k] [list X${bank}P$k X${bank}N$k]]
        lappend pairs {*}[expr {$k % 2 ? [lreverse $pair] : $pair}]
    }
    set top [band ${bank}D [expr {$y_line + 0.45}] [list {*}$pairs DB0 DB1 DB2 DB3 DB4 DB5 VSS]]

    # STRIPS
    # Side N is placed as the mirror image of side P about x = 0. The gates of a side's
    # segments and dummies meet on a Metal1 line over the row, which goes up near the middle.
    set switches {}
    set inner {}
    set ups {}
    set lines {}
    foreach side {P N} {
        set gate A$bank[expr {$side eq "P" ? "N" : "P"}]
        set infos [dict create]
        foreach {role r row} $places {
            set spec [dict get $specs $side $role]
            set x [expr {$side eq "P" ? $r - $width - 0.9 : 0.9 + $width - $r - [strip_width $spec]}]
            if {$row eq "switch"} {
                lappend switches [list $spec $x]
                continue
            }
            dict set infos $role [draw_spec $spec $x [dict get $rows $row]]
        }

        # Segments: D up to its bus, the unit's A left for later, the gate to the line
        set segments [dict get $infos segments]
        set unit {}
        foreach drain [dict get $segments drains] {
            lassign $drain net dx from
            if {$net eq "A$bank$side"} {
                lappend unit [list [expr {abs($dx)}] $dx $from]
            } else {
                tap ${bank}D $net $dx $from
            }
        }

        # The unit's two columns of A meet on Metal2, and the inner one goes up later
        lassign [lsort -real -index 0 $unit] near far
        lassign $near - column from
        set outer [lindex $far 1]
        vwire m2 $outer [expr {$from - 0.15}] [expr {$from + 0.35}] 0.2
        rect m2 $outer [expr {$from - 0.15}] $column [expr {$from + 0.05}]
        lappend ups [list A$bank$side $column $from]
        set line_xs [dict get $segments gate_x]
        drop $gate [dict get $segments gate_x] [dict get $segments gate_y] $y_line
        set well_left {}
        set well_right {}

        # Dummies, their source band run on over SWB and joined to its drains
        foreach k {6 5 4 3 2 1} {
            set island X$bank$side$k
            set dummy [dict get $infos dummy$k]
            set swb [dict get $infos swb$k]
            lappend line_xs [dict get $dummy gate_x]
            lappend well_left [dict get $dummy left] [dict get $swb left]
            lappend well_right [dict get $dummy right] [dict get $swb right]
            set band_y [dict get $dummy band_y]
            set band_top [expr {[dict get $rows dummy] - $pad_dummy - 0.08}]
            set x1 [expr {min([lindex [dict get $dummy xs] 0] - 0.13, [lindex [dict get $swb xs] 0] - 0.15)}]
            set x2 [expr {max([lindex [dict get $dummy xs] end] + 0.13, [lindex [dict get $swb xs] end] + 0.15)}]
            rect m1 $x1 [expr {$band_top - 0.34}] $x2 $band_top
            foreach drain [dict get $swb drains] {
                lassign $drain net dx from
                drop $net $dx $from $band_y
            }

            # X goes on up from the band at evenly spread places, one for every four drains of
            # SWB, a micron from SWB's gate line where the band is long enough
            set count [expr {max(1, round([llength [dict get $swb drains]] / 4.0))}]
            set bus [bus_y ${bank}D $island]
            for {set i 0} {$i < $count} {incr i} {
                set target [expr {$x1 + ($x2 - $x1) * ($i + 0.5) / $count}]
                set found ""
                foreach apart {1.0 0} {
                    for {set step 0} {$step < 400 && $found eq ""} {incr step} {
                        set cx [snap [expr {$target + 0.05 * ($step % 2 ? -($step + 1) / 2 : $step / 2)}]]
                        if {$cx < $x1 + 0.2 || $cx > $x2 - 0.2 || abs($cx - [dict get $swb gate_x]) < $apart} continue
                        if {[stub_free $island $cx [expr {$band_y - 0.15}] [expr {$bus + 0.15}] [list $band_y $bus]]} {
                            set found $cx
                        }
                    }
                }
                if {$found eq ""} {error "no way up for $island"}
                via via1 m1 m2 $found $band_y 0.2 0.05
                tap ${bank}D $island $found $band_y
            }
        }
        lappend inner [dict get $infos swb1] B$bank$side
        set well_top [expr {[dict get $rows dummy] + max([device M2D${bank}P1 finger] / 2.0, 0.15) + 0.31}]
        # SWB and the dummies share a well, apart from the segments' own: one well over the gap
        # between them would only add edge, and the edge's junction to the substrate is on B
        rect nwell [tcl::mathfunc::min {*}$well_left] [expr {$y - $pad - 0.84}] [tcl::mathfunc::max {*}$well_right] $well_top

        # The gate line, and the source bands joined into one Metal1 rail
        hwire m1 [expr {[tcl::mathfunc::min {*}$line_xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$line_xs] + 0.15}] $y_line 0.3
        lappend lines $gate [expr {$side eq "P" ? [tcl::mathfunc::max {*}$line_xs] : [tcl::mathfunc::min {*}$line_xs]}]
        set low [expr {min([dict get $segments left], [tcl::mathfunc::min {*}$well_left])}]
        set high [expr {max([dict get $segments right], [tcl::mathfunc::max {*}$well_right])}]
        rect m1 [expr {$low + 0.33}] [expr {$y - $pad - 0.08}] [expr {$high - 0.33}] [expr {$y - $pad - 0.58}]
    }

    # The rail of each side goes down to B near the middle only, where the bus of B is anyway
    foreach {info net} $inner {band_taps $info ${bank}B $net 1}
    set b $top

    # SWITCHES AND A CLAMPS
    set w [device SW${bank}P1 finger]
    set l [device SW${bank}P1 l]
    lassign [row_extent sg13_lv_pmos $w $l] below above
    set y [expr {$b + 0.3 + $below}]
    # Both A buses lie lowest, since every switch's drains go up to one of them
    set top [band ${bank}A [expr {$y + $above + 0.3}] [list A${bank}P A${bank}N DB0 DB1 DB2 DB3 DB4 DB5 D0 D1 D2 D3 D4 D5 $select]]
    foreach drain $ups {
        lassign $drain net dx from
        tap ${bank}A $net $dx $from
    }
    foreach entry $switches {
        lassign $entry spec x
        band_taps [draw_spec $spec $x $y] ${bank}D [lindex $spec 5] 1
    }

    # Each gate line goes up near the middle, where the other side's A bus is
    foreach {net inner_x} $lines {
        set bus [bus_y ${bank}A $net]
        set found ""
        for {set step 0} {$step < 120} {incr step} {
            set cx [snap [expr {$inner_x + ($net eq "A${bank}N" ? -0.05 : 0.05) * $step}]]
            if {[stub_free $net $cx [expr {$y_line - 0.15}] [expr {$bus + 0.15}] [list $y_line $bus]]} {
                set found $cx
                break
            }
        }
        if {$found eq ""} {error "no way up for the gate line of $net"}
        via via1 m1 m2 $found $y_line 0.2 0.05
        tap ${bank}A $net $found $y_line
    }

    # The shorter of a D bus and its X bus is drawn on to the other's length, outwards
    foreach side {P N} {
        foreach k {1 2 3 4 5 6} {
            set ends {}
            foreach net [list D$bank$side$k X$bank$side$k] {
                set xs [dict get $bands ${bank}D taps $net]
                lappend ends $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
            lassign $ends d d1 d2 x x1 x2
            set extra [expr {($d2 - $d1) - ($x2 - $x1)}]
            set net [expr {$extra > 0 ? $x : $d}]
            set low [expr {$extra > 0 ? $x1 : $d1}]
            set high [expr {$extra > 0 ? $x2 : $d2}]
            add_tap ${bank}D $net [expr {$side eq "P" ? $low - abs($extra) : $high + abs($extra)}]
        }
    }
    set b $top

    # M1 PAIR
    set w [device M1${bank}P finger]
    set l [device M1${bank}P l]
    set ng [device M1${bank}P ng]
    lassign [row_extent sg13_lv_pmos $w $l] below above
    set y [expr {$b + 0.3 + $below}]
    set top [band ${bank}T [expr {$y + $above + 0.3}] [list INP VSS INN]]
    set first [expr {$ng / 2}]
    set specs {}
    set split [expr {$ng >= 4 ? [list P $first N $ng P [expr {$ng - $first}]] : [list P $ng N $ng]}]
    foreach {side fingers} $split {
        set source A$bank$side
        set items [lrepeat [expr {$fingers / 2}] VSS]
        lassign [paired $source IN$side $items "" [expr {$fingers % 2 ? "VSS" : ""}]] columns gates
        lappend specs [list sg13_lv_pmos $w $l $columns $gates $source ${bank}T ${bank}T $cover_wide]
    }
    set m1 [row $y $specs]
    foreach info $m1 spec $specs {band_taps $info ${bank}A [lindex $spec 5]}
    return $top
}

# Metal4 riser at x joining the buses of net in the named bands
proc riser {net x band_names} {
    global bands
    set ys {}
    foreach name $band_names {
        set y [bus_y $name $net]
        lappend ys $y
        via via3 m3 m4 $x $y 0.2 0.05
        add_tap $name $net $x
    }
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
}

proc bus_pin {band net x} {
    pin $net m3 $x [bus_y $band $net]
}

# MIM ARRAYS
# Units of one size in columns, with a ring of dummies. The units of a column share their top
# node, strapped on TopMetal1 over the right half of each unit, and their bottom plates are
# joined on Metal5 in groups of one bottom node. Each column comes down once under its lowest
# unit: the top through TopVia1 onto a Metal5 island in a wider gap above the bottom ring,
# each bottom group straight from its lowest plate, on Metal4 lines. A node's columns come in
# pairs mirrored about the block's centre, so P and N share a centroid. Spare places sit at
# the top of a column and join the ring, whose dummies all go to VSS.
set mim_pitch_x 6.0
set mim_pitch_y 5.7
set mim_ring_gap 7.5
set tracks {}

# A dummy's top comes down through TopVia1 onto its own plate, stretched out of the block
proc mim_dummy_tie {cx cy side} {
    global mim_side
    set edge [expr {$mim_side / 2.0 + 0.6}]
    switch $side {
        down {
            rect m5 [expr {$cx + 0.45}] [expr {$cy - $edge - 1.2}] [expr {$cx + 1.45}] [expr {$cy - $edge}]
            via via5 m5 m6 [expr {$cx + 0.95}] [expr {$cy - $edge - 0.55}] 0.62 0
            rect m6 [expr {$cx + 0.13}] [expr {$cy - $edge - 1.18}] [expr {$cx + 1.77}] $cy
        }
        up {
            rect m5 [expr {$cx + 0.45}] [expr {$cy + $edge}] [expr {$cx + 1.45}] [expr {$cy + $edge + 1.2}]
            via via5 m5 m6 [expr {$cx + 0.95}] [expr {$cy + $edge + 0.55}] 0.62 0
            rect m6 [expr {$cx + 0.13}] $cy [expr {$cx + 1.77}] [expr {$cy + $edge + 1.18}]
        }
        right {
            rect m5 [expr {$cx + $edge}] [expr {$cy - 0.5}] [expr {$cx + $edge + 1.2}] [expr {$cy + 0.5}]
            via via5 m5 m6 [expr {$cx + $edge + 0.55}] $cy 0.62 0
            rect m6 $cx [expr {$cy - 0.82}] [expr {$cx + $edge + 1.18}] [expr {$cy + 0.82}]
        }
        left {
            rect m5 [expr {$cx - $edge - 1.2}] [expr {$cy - 0.5}] [expr {$cx - $edge}] [expr {$cy + 0.5}]
            via via5 m5 m6 [expr {$cx - $edge - 0.55}] $cy 0.62 0
            rect m6 [expr {$cx - $edge - 1.18}] [expr {$cy - 0.82}] $cx [expr {$cy + 0.82}]
        }
    }
}

# One block of MIM units: nets lists the top nodes whose units it holds, in at most limit
# columns. Returns its left, right and top edges.
proc mim_block {name bottom nets limit} {
    global mim_units mim_side mim_pitch_x mim_pitch_y mim_ring_gap tracks

    # UNITS OF EACH TOP NODE
    set units [dict create]
    dict for {group list} $mim_units {
        foreach pair $list {
            if {[lindex $pair 0] in $nets} {dict lappend units [lindex $pair 0] $pair}
        }
    }

    # ROWS AND COLUMNS
    # The fewest rows that keep the block within its columns; every node has an even count
    for {set rows 2} {$rows <= 40} {incr rows} {
        set counts [dict create]
        dict for {net list} $units {
            set count [expr {int(ceil(double([llength $list]) / $rows))}]
            dict set counts $net [expr {$count + $count % 2}]
        }
        if {[tcl::mathop::+ {*}[dict values $counts]] <= $limit} break
    }
    set present {}
    set halves {}
    foreach net $nets {
        if {[dict exists $counts $net]} {
            lappend present $net
            lappend halves [expr {[dict get $counts $net] / 2}]
        }
    }
    set left {}
    foreach net $present count $halves {lappend left {*}[lrepeat $count $net]}
    set sequence [concat $left [lreverse $left]]
    set columns [llength $sequence]

    # COLUMN CONTENTS
    # Each node's units, grouped by bottom node, are dealt to its columns in turn; within a
    # column they fill from the bottom, the groups on VSS last, so that the lines of the
    # other bottom nodes stay short
    set content [dict create]
    foreach net $present {
        set places [lsearch -all $sequence $net]
        set groups [dict create]
        foreach pair [dict get $units $net] {dict lappend groups [lindex $pair 1] $pair}
        set order [lsort -command {apply {{a b} {
            if {([lindex $a 0] eq "VSS") != ([lindex $b 0] eq "VSS")} {return [expr {[lindex $a 0] eq "VSS" ? 1 : -1}]}
            expr {[llength [lindex $b 1]] - [llength [lindex $a 1]]}}}} [dict values [dict map {k v} $groups {list $k $v}]]]
        set i 0
        foreach entry $order {
            foreach pair [lindex $entry 1] {
                dict lappend content [lindex $places [expr {$i % [llength $places]}]] $pair
                incr i
            }
        }
    }

    # DRAWING
    set right_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side ccov -50]
    set left_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side ccov +50]
    load lecbiquad_core
    set half [expr {$mim_side / 2.0 + 0.6}]
    set x0 [expr {-($columns + 1) * $mim_pitch_x / 2.0}]
    set ring_bottom [expr {$bottom + $half + 1.3}]
    set first [expr {$ring_bottom + $mim_ring_gap}]
    set ring_top [expr {$first + $rows * $mim_pitch_y}]
    set count 0
    for {set col 0} {$col <= $columns + 1} {incr col} {
        set cx [expr {$x0 + $col * $mim_pitch_x}]
        set ring [expr {$col == 0 || $col == $columns + 1}]
        set list [expr {$ring ? {} : [dict get $content [expr {$col - 1}]]}]
        set cell [expr {$col == 0 ? $left_cell : $right_cell}]

        # RING ROWS
        foreach cy [list $ring_bottom $ring_top] side {down up} {
            place $cell ${name}R[incr count] $cx $cy
            mim_dummy_tie $cx $cy [expr {$col == 0 ? "left" : ($col == $columns + 1 ? "right" : $side)}]
            if {$col <= $columns} {
                rect m5 [expr {$cx + $half}] [expr {$cy - 0.5}] [expr {$cx + $mim_pitch_x - $half}] [expr {$cy + 0.5}]
            }
        }

        # UNITS
        set previous ""
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$first + $row * $mim_pitch_y}]
            place $cell ${name}U[incr count] $cx $cy
            set pair [lindex $list $row]
            if {$pair eq ""} {set pair {VSS VSS}}
            lassign $pair upper lower
            if {$ring} {mim_dummy_tie $cx $cy [expr {$col == 0 ? "left" : "right"}]}

            # Straps to the unit below, when both share the node
            set below [expr {$row == 0 ? [list VSS VSS] : $previous}]
            set reach [expr {$row == 0 ? $ring_bottom : $cy - $mim_pitch_y}]
            if {$row > 0 || $ring} {
                if {[lindex $below 0] eq $upper} {rect m6 [expr {$cx + ($col == 0 ? -1.77 : 0.13)}] $reach [expr {$cx + ($col == 0 ? -0.13 : 1.77)}] $cy}
                if {[lindex $below 1] eq $lower} {rect m5 [expr {$cx - 0.5}] [expr {$reach + $half}] [expr {$cx + 0.5}] [expr {$cy - $half}]}
            }
            if {$row == $rows - 1} {
                if {$upper eq "VSS"} {rect m6 [expr {$cx + ($col == 0 ? -1.77 : 0.13)}] $cy [expr {$cx + ($col == 0 ? -0.13 : 1.77)}] $ring_top}
                if {$lower eq "VSS"} {rect m5 [expr {$cx - 0.5}] [expr {$cy + $half}] [expr {$cx + 0.5}] [expr {$ring_top - $half}]}
            }

            # Way down: the top under the lowest unit, each bottom group from its lowest plate
            if {!$ring && $upper ne "VSS"} {
                if {$row == 0} {
                    set ix [expr {$cx + 0.95}]
                    set iy [expr {$cy - $half - 0.55}]
                    via via5 m5 m6 $ix $iy 0.62 0
                    rect m6 [expr {$cx + 0.13}] [expr {$iy - 0.63}] [expr {$cx + 1.77}] $cy
                    rect via4 [expr {$ix - 0.1}] [expr {$iy - 0.1}] [expr {$ix + 0.1}] [expr {$iy + 0.1}]
                    rect m4 [expr {$ix - 0.2}] [expr {$iy - 0.2}] [expr {$ix + 0.2}] [expr {$iy + 0.2}]
                    lappend tracks [list $upper $ix [expr {$iy + 0.2}]]
                }
                if {$row == 0 || [lindex $previous 1] ne $lower} {
                    set bx [expr {$cx + ($row == 0 ? -1.5 : 2.0)}]
                    via via4 m4 m5 $bx $cy 0.2 0.05
                    lappend tracks [list $lower $bx [expr {$cy + 0.15}]]
                }
            }
            set previous $pair
        }
    }

    # The ring goes to VSS from its bottom left corner
    set vx [expr {$x0 - 1.5}]
    via via4 m4 m5 $vx $ring_bottom 0.2 0.05
    lappend tracks [list VSS $vx [expr {$ring_bottom + 0.15}]]
    return [list [expr {$x0 - $half - 1.3}] [expr {-$x0 + $half + 1.3}] [expr {$ring_top + $half + 1.3}]]
}

# Tracks go down to every bus of their net that they cross, ending on the lowest; all but
# those of bank H's B nodes end on the first
proc draw_tracks {} {
    global tracks bands
    foreach entry $tracks {
        lassign $entry net x top
        set buses {}
        dict for {name band} $bands {
            if {[dict exists $band y $net] && [dict get $band y $net] < $top} {
                lappend buses [list $name [dict get $band y $net]]
            }
        }
        set buses [lsort -real -decreasing -index 1 $buses]
        if {$net in {VSS INP INN ALP ALN BLP BLN AHP AHN}} {set buses [lrange $buses 0 0]}
        set low $top
        foreach bus $buses {
            lassign $bus name y
            via via3 m3 m4 $x $y 0.2 0.05
            add_tap $name $net $x
            set low [expr {min($low, $y - 0.15)}]
        }
        vwire m4 $x $low $top 0.3
    }
}

# BIT INVERTERS
# Each inverter is a PMOS over an NMOS with facing gate pads; the output goes up on Metal2
# and the input comes off the gate link to the right.
proc inverter {pmos nmos input output x yp} {
    set pcell [magic::gencell_makecell sg13g2::sg13_lv_pmos w [device $pmos finger] l [device $pmos l] nf 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1]
    set pgeo [geometry $pcell 1]
    set ncell [magic::gencell_makecell sg13g2::sg13_lv_nmos w [device $nmos finger] l [device $nmos l] nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
    set ngeo [geometry $ncell 1]
    load lecbiquad_core
    set yn [expr {$yp - 1.4}]
    set pp [dict get $pgeo pitch]
    set pn [dict get $ngeo pitch]
    place $pcell X$pmos [expr {$x - $pp / 2.0 - [dict get $pgeo x0]}] [expr {$yp - [dict get $pgeo y]}]
    place $ncell X$nmos [expr {$x - $pn / 2.0 - [dict get $ngeo x0]}] [expr {$yn - [dict get $ngeo y]}]
    set pad_p [expr {[dict get $pgeo pad] - [dict get $pgeo y]}]
    set pad_n [expr {[dict get $ngeo pad] - [dict get $ngeo y]}]
    set half_p [expr {max([device $pmos finger] / 2.0 - 0.07, 0.08)}]
    set half_n [expr {max([device $nmos finger] / 2.0 - 0.07, 0.08)}]

    # GATE AND INPUT
    set middle [expr {($yp + $pad_p + $yn + $pad_n) / 2.0}]
    vwire m1 $x [expr {$yn + $pad_n - 0.08}] [expr {$yp + $pad_p + 0.08}] 0.26
    rect m1 $x [expr {$middle - 0.15}] [expr {$x + 0.75}] [expr {$middle + 0.15}]
    via via1 m1 m2 [expr {$x + 0.6}] $middle 0.2 0.05
    tap I $input [expr {$x + 0.6}] [expr {$middle + 0.15}]

    # OUTPUT
    set dp [expr {$x - $pp / 2.0}]
    set dn [expr {$x - $pn / 2.0}]
    vwire m1 $dp [expr {$yp - $half_p}] [expr {$yp + 0.35}] 0.26
    via via1 m1 m2 $dp [expr {$yp + 0.2}] 0.2 0.05
    vwire m1 $dn [expr {$yn - 0.35}] [expr {$yn + $half_n}] 0.26
    via via1 m1 m2 $dn [expr {$yn - 0.2}] 0.2 0.05
    rect m2 [expr {min($dp, $dn) - 0.1}] [expr {$yn - 0.35}] [expr {max($dp, $dn) + 0.1}] [expr {$yp + 0.35}]
    tap I $output $dp [expr {$yp + 0.2}]

    # SOURCES
    vwire m1 [expr {$x + $pp / 2.0}] [expr {$yp - $half_p}] [expr {$yp + 0.9}] 0.26
    vwire m1 [expr {$x + $pn / 2.0}] [expr {$yn - 0.9}] [expr {$yn + $half_n}] 0.26
}

# Inverters in a row between a VSS rail with substrate ties and a VDD rail with well ties
proc inverter_row {bottom} {
    set nets {VSS VDD RANGE RANGEB D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5}
    set yp [expr {$bottom + 2.2}]
    set yn [expr {$yp - 1.4}]
    set top [band I [expr {$yp + 1.4}] $nets]
    set pairs {MSELP MSELN RANGE RANGEB}
    foreach bit {0 1 2 3 4 5} {lappend pairs MBP$bit MBN$bit D$bit DB$bit}
    set pitch 2.4
    set count [expr {[llength $pairs] / 4}]
    set x [expr {-($count - 1) * $pitch / 2.0}]
    set left [expr {$x - 1.2}]
    foreach {pmos nmos input output} $pairs {
        inverter $pmos $nmos $input $output $x $yp
        set x [expr {$x + $pitch}]
    }
    set right [expr {$x - $pitch + 1.2}]

    # RAILS
    hwire m1 $left $right [expr {$yp + 0.9}] 0.3
    rect nsd $left [expr {$yp + 1.1}] $right [expr {$yp + 0.7}]
    rect nsc [expr {$left + 0.07}] [expr {$yp + 1.03}] [expr {$right - 0.07}] [expr {$yp + 0.77}]
    rect nwell [expr {$left - 0.3}] [expr {$yp - 0.6}] [expr {$right + 0.3}] [expr {$yp + 1.4}]
    hwire m1 $left $right [expr {$yn - 0.9}] 0.3
    rect psd $left [expr {$yn - 1.1}] $right [expr {$yn - 0.7}]
    rect psc [expr {$left + 0.07}] [expr {$yn - 1.03}] [expr {$right - 0.07}] [expr {$yn - 0.77}]
    foreach {x net y} [list $left VDD [expr {$yp + 0.9}] $right VDD [expr {$yp + 0.9}] \
            [expr {$left - 0.6}] VSS [expr {$yn - 0.9}] [expr {$right + 0.6}] VSS [expr {$yn - 0.9}]] {
        hwire m1 $x [expr {$x < 0 ? $left : $right}] $y 0.3
        via via1 m1 m2 $x $y 0.2 0.05
        tap I $net $x $y
    }
    return $top
}

# FLOORPLAN
# From the bottom: bit inverters, bank L, bank H, the MIM block of bank H, collectors, the
# MIM block of bank L. Bank H sits next to its MIM because its nodes carry the least MIM,
# so wire counts most there. Bank L's MIM comes down onto collectors, and one riser for
# each node takes it past bank H, the P side's on the left and the N side's on the right.
# Control lines and supplies run up the edges on Metal4.
load lecbiquad_core
set top [inverter_row 0]
set top [bank L [expr {$top + 0.5}]]
set top [bank H [expr {$top + 0.5}]]
lassign [mim_block MH [expr {$top + 0.5}] {AHP BHP BHN AHN} 8] h_left h_right top
set top [band C [expr {$top + 0.5}] {ALP BLP VSS BLN ALN}]
lassign [mim_block ML [expr {$top + 0.5}] {BLP ALP ALN BLN} 12] mim_left mim_right mim_top
draw_tracks

# RISERS
# They keep a micron from every track of the arrays and stay clear of bank H's block
set taken {}
foreach entry $tracks {lappend taken [lindex $entry 1]}
set places {}
foreach direction {-1 1} {
    set x [expr {$direction > 0 ? $h_right + 1.0 : $h_left - 1.0}]
    set found {}
    while {[llength $found] < 2} {
        set clear 1
        foreach t $taken {if {abs($t - $x) < 1.0} {set clear 0}}
        if {$clear} {
            lappend found $x
            lappend taken $x
        }
        set x [expr {$x + 0.25 * $direction}]
    }
    lappend places {*}$found
}
foreach net {ALP BLP ALN BLN} x $places bands_of {{C LA} {C LB} {C LA} {C LB}} {
    riser $net $x $bands_of
}

set edge [expr {$mim_left - 1.0}]
set index 0
foreach {net names} {
    VSS {I HV HD HT LV LD LT C} VDD {I HV LV} INP {HT LT} RANGE {I LB LA} RANGEB {I HB HA}
    DB0 {I HA HD LA LD} DB1 {I HA HD LA LD} DB2 {I HA HD LA LD} DB3 {I HA HD LA LD} DB4 {I HA HD LA LD}
    DB5 {I HA HD LA LD} D0 {I HA LA} D1 {I HA LA} D2 {I HA LA} D3 {I HA LA} D4 {I HA LA} D5 {I HA LA}
} {
    riser $net [expr {$edge - 0.7 * $index}] $names
    incr index
}
set edge [expr {$mim_right + 1.0}]
riser VSS $edge {I HV HD HT LV LD LT C}
riser VDD [expr {$edge + 0.7}] {I HV LV}
riser INN [expr {$edge + 1.4}] {HT LT}
draw_buses

# PORTS
foreach {band net} {I VDD HT VSS LB VBL HB VBH I RANGE I D5 I D4 I D3 I D2 I D1 I D0 HT INP HT INN
        LB BLP LB BLN HB BHP HB BHN LA ALP LA ALN HA AHP HA AHN} {
    set xs [dict get $bands $band taps $net]
    bus_pin $band $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}

# Inner nets that benches probe carry their names too
foreach bank {H L} {
    foreach side {P N} {
        foreach k {1 2 3 4 5 6} {
            foreach net [list D$bank$side$k X$bank$side$k] {
                set x [lindex [dict get $bands ${bank}D taps $net] 0]
                box values [um $x] [um [bus_y ${bank}D $net]] [um $x] [um [bus_y ${bank}D $net]]
                label $net c m3
            }
        }
    }
}
foreach net {DB0 DB1 DB2 DB3 DB4 DB5 RANGEB} {
    set x [lindex [dict get $bands I taps $net] 0]
    box values [um $x] [um [bus_y I $net]] [um $x] [um [bus_y I $net]]
    label $net c m3
}

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
