# ccia_core: the drawn amplifier core, run by `make layout` in build/layout/cells

# helpers

proc grid {x} {return [expr {round($x * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# via stacks, each centred on x y
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] [expr {$y + 0.22}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.2}] [expr {$x + 0.22}] [expr {$y + 0.2}]
}

# generated cell geometry, read back from its saved file
proc cell_shapes {cell} {
    if {[info exists ::shapes($cell)]} {return $::shapes($cell)}
    set here [pwd]
    load $cell
    save
    load $::top
    set file [open $here/$cell.mag]
    set section ""
    set shapes [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $section [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
                [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
    }
    close $file
    set ::shapes($cell) $shapes
    return $shapes
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc centre_x {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc centre_y {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}

# row placement and terminals
set ::terms {}
set ::pending {}
set ::stubs {}
set ::cursor 0.0
set ::row_top 0.0
set ::gap 1.5

proc place {cell shapes} {
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} {lappend all {*}$rects}
    }
    lassign [bounds $all] x0 y0 x1 y1
    set dx [grid [expr {$::cursor - $x0}]]
    set dy [grid [expr {$::row_top - $::gap - $y1}]]
    if {[info exists ::iso]} {
        lassign $::iso a b c d
        set ::iso [list [expr {min($a, $x0 + $dx)}] [expr {min($b, $y0 + $dy)}] [expr {max($c, $x1 + $dx)}] [expr {max($d, $y1 + $dy)}]]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($dx * 200)}] [expr {round($dy * 200)}]
    return [list $dx $dy [expr {$x1 + $dx}]]
}

proc shift {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r a b c d
        lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $out
}

proc term {net x0 x1 y {kind fixed}} {lappend ::pending [list $net $x0 $x1 $y $kind]}

# stub positions for one device's terminals, at least 0.7 um apart
proc slots {right} {
    set taken {}
    set order [concat [lsearch -all -inline -index 4 $::pending fixed] [lsearch -all -inline -index 4 $::pending m3] [lsort -real -index 1 [lsearch -all -inline -index 4 $::pending extend]]]
    foreach t $order {
        lassign $t net x0 x1 y kind
        set x [expr {$x0 + 0.2}]
        while {[llength [lmap s $taken {expr {abs($s - $x) < 0.7 ? 1 : [continue]}}]]} {
            set x [expr {$x + 0.05}]
        }
        set x [grid $x]
        if {$x > $x1 - 0.2 + 1e-6} {
            if {$kind ne "extend"} {error "no stub position for $net at $x0..$x1"}
            rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        lappend taken $x
        lappend ::terms [list $net $x $y [expr {$kind eq "m3" ? "m3" : "m2"}]]
        set right [expr {max($right, $x + 0.2)}]
    }
    set ::pending {}
    set ::cursor [expr {$right + $::gap}]
}

# ring tap at the lower left corner of a guard ring
proc ring_tap {net taps} {
    set left [lindex [lsort -real -index 0 $taps] 0]
    set bottom [lindex [lsort -real -index 1 $taps] 0]
    set x [centre_x $left]
    set y [centre_y $bottom]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    term $net [expr {$x - 0.2}] [expr {$x + 0.2}] $y
}

# one generator device, fingers wired here
proc mos {model w l gates stripes body args} {
    set nf [llength $gates]
    set narrow [expr {$nf == 1 && $w < 2.0}]
    if {$narrow} {lappend args botc 0}
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 1 {*}$args]
    if {$narrow} {set ::cursor [expr {$::cursor + 1.1}]}
    set shapes [cell_shapes $cell]
    lassign [place $cell $shapes] dx dy right
    set contacts [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    set stripe_rects [lsort -real -command {apply {{a b} {expr {[centre_x $a] < [centre_x $b] ? -1 : 1}}}} \
        [shift [dict get $shapes $contacts] $dx $dy]]
    set pads [shift [dict get $shapes polycont] $dx $dy]
    set tapname [expr {[string match *nfet* $model] ? "psubdiffcont" : "nsubdiffcont"}]
    set taps [shift [dict get $shapes $tapname] $dx $dy]

    # source and drain bars
    set nets {}
    foreach n $stripes {if {$n ni $nets} {lappend nets $n}}
    set top [lindex [lindex $stripe_rects 0] 3]
    set bottom [lindex [lindex $stripe_rects 0] 1]
    if {!$narrow} {
        set k 0
        foreach n $nets {
            set y [expr {$top - 0.25 - 0.8 * $k}]
            set xs {}
            foreach r $stripe_rects s $stripes {
                if {$s eq $n} {
                    via1 [centre_x $r] $y
                    lappend xs [centre_x $r]
                }
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
            term $n $x0 $x1 $y extend
            incr k
        }
    } else {
        lassign $stripe_rects lstripe rstripe
        set y [centre_y $lstripe]
        set xl [expr {[centre_x [lindex [lsort -real -index 0 $taps] 0]] - 0.85}]
        set xr [expr {[centre_x [lindex [lsort -real -index 2 $taps] end]] + 0.85}]
        rect m1 [expr {$xl - 0.13}] [expr {$y - 0.13}] [centre_x $lstripe] [expr {$y + 0.13}]
        rect m1 [centre_x $rstripe] [expr {$y - 0.13}] [expr {$xr + 0.13}] [expr {$y + 0.13}]
        via1 $xl $y
        via1 $xr $y
        term [lindex $stripes 0] [expr {$xl - 0.2}] [expr {$xl + 0.2}] $y
        term [lindex $stripes 1] [expr {$xr - 0.2}] [expr {$xr + 0.2}] $y extend
    }

    # gate bars, the largest net first, split into runs where a row is taken
    set used {top {} bottom {}}
    set gnets {}
    foreach g $gates {if {$g ni $gnets} {lappend gnets $g}}
    set counts {}
    foreach g $gnets {lappend counts [list $g [llength [lsearch -all $gates $g]]]}
    foreach item [lsort -integer -decreasing -index 1 $counts] {
        set g [lindex $item 0]
        set fingers [lsearch -all $gates $g]
        set runs {}
        set run {}
        foreach f $fingers {
            if {[llength $run] && $f != [lindex $run end] + 1} {lappend runs $run; set run {}}
            lappend run $f
        }
        lappend runs $run
        set whole [expr {$item eq [lindex [lsort -integer -decreasing -index 1 $counts] 0] || [llength $runs] == 1}]
        if {$whole && [gate_bar $g $fingers $stripe_rects $pads used]} continue
        foreach run $runs {
            if {[gate_bar $g $run $stripe_rects $pads used]} continue
            foreach side {top bottom} {
                set part [lmap f $run {expr {[pad_of $f $side $stripe_rects $pads] ne "" ? $f : [continue]}}]
                if {[llength $part] && ![gate_bar $g $part $stripe_rects $pads used $side]} {
                    error "mos $model: no pad row free for gate $g"
                }
            }
        }
    }

    # pads left without a via still need the metal1 area
    foreach p $pads {
        set x [centre_x $p]
        set y [centre_y $p]
        set used_pad 0
        foreach t $::pending {
            lassign $t n x0 x1 ty
            if {abs($ty - $y) < 0.01 && $x > $x0 && $x < $x1} {set used_pad 1}
        }
        if {!$used_pad} {rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]}
    }

    # the rightmost gate bar of each pad row may run on to its stub
    foreach side {top bottom} {
        set best -1
        set i 0
        foreach t $::pending {
            if {[lindex $t 4] eq "gate_$side" && ($best < 0 || [lindex $t 1] > [lindex [lindex $::pending $best] 1])} {set best $i}
            incr i
        }
        if {$best >= 0} {lset ::pending $best 4 extend}
    }
    foreach i [lsearch -all -index 4 $::pending gate_*] {lset ::pending $i 4 fixed}

    ring_tap $body $taps
    slots $right
    return $cell
}

# stubs up to the channel, one metal4 track a net
proc route {first} {
    set nets $first
    foreach t $::terms {if {[lindex $t 0] ni $nets} {lappend nets [lindex $t 0]}}
    set k 0
    foreach n $nets {set track($n) [expr {$::row_top + 1.0 + 0.8 * $k}]; incr k}
    foreach t $::terms {
        lassign $t n x y layer
        set yt $track($n)
        if {$layer ne "m3"} {via2 $x $y}
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
        via3 $x $yt
        lappend span($n) $x
    }
    foreach n $nets {
        set x0 [expr {[tcl::mathfunc::min {*}$span($n)] - 0.22}]
        set x1 [expr {max([tcl::mathfunc::max {*}$span($n)] + 0.22, $x0 + 1.0)}]
        rect m4 $x0 [expr {$track($n) - 0.2}] $x1 [expr {$track($n) + 0.2}]
        set ::track($n) [list $x0 $x1 $track($n)]
    }
}

# a row of devices in a cell of its own, its channel above it
proc row_begin {name} {
    set ::top $name
    load $name
    set ::cursor 0.0
    set ::terms {}
    set ::pending {}
    array unset ::track
}

proc row_end {first} {
    route $first
    set tracks [dict create]
    foreach net [array names ::track] {dict set tracks $net $::track($net)}
    select top cell
    lassign [box values] x0 y0 x1 y1
    lappend ::rows [list $::top $tracks [expr {$y0 / 200.0}] [expr {$y1 / 200.0}] [expr {$x1 / 200.0}]]
}


# one gate bar over the pads of the given fingers, on the first free pad row
proc pad_of {finger side stripe_rects pads} {
    set xc [expr {([centre_x [lindex $stripe_rects $finger]] + [centre_x [lindex $stripe_rects [expr {$finger + 1}]]]) / 2.0}]
    foreach p $pads {
        if {abs([centre_x $p] - $xc) < 0.05 && (($side eq "top") == ([centre_y $p] > [centre_y [lindex $stripe_rects 0]]))} {
            return $p
        }
    }
    return ""
}

proc gate_bar {net fingers stripe_rects pads used_name {sides {top bottom}}} {
    upvar $used_name used
    foreach side $sides {
        set xs {}
        set ys {}
        foreach f $fingers {
            set p [pad_of $f $side $stripe_rects $pads]
            if {$p ne ""} {
                lappend xs [centre_x $p]
                lappend ys [centre_y $p]
            }
        }
        if {[llength $xs] != [llength $fingers]} continue
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set clash 0
        foreach span [dict get $used $side] {
            if {$x0 < [lindex $span 1] + 0.3 && $x1 > [lindex $span 0] - 0.3} {set clash 1}
        }
        if {$clash} continue
        set y [lindex $ys 0]
        foreach x $xs {via1h $x $y}
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        term $net $x0 $x1 $y gate_$side
        dict lappend used $side [list $x0 $x1]
        return 1
    }
    return 0
}

# finger plans
proc plain {nf drain gate source} {
    set gates [lrepeat $nf $gate]
    set stripes [list $drain]
    for {set k 0} {$k < $nf} {incr k} {lappend stripes [expr {$k % 2 ? $drain : $source}]}
    return [list $gates $stripes]
}

# two fingers around each drain, sources shared, shorted dummies at both ends
proc units {source dummy plan} {
    set gates {}
    set stripes {}
    if {$dummy ne ""} {lappend gates $dummy; lappend stripes $dummy}
    lappend stripes $source
    foreach u $plan {
        lassign $u g d
        lappend gates $g $g
        lappend stripes $d $source
    }
    if {$dummy ne ""} {lappend gates $dummy; lappend stripes $dummy}
    return [list $gates $stripes]
}

proc dev {model w l nf drain gate source body} {
    lassign [plain $nf $drain $gate $source] gates stripes
    mos $model [expr {double($w) / $nf}] $l $gates $stripes $body
}

proc row {model w l source dummy plan body} {
    lassign [units $source $dummy $plan] gates stripes
    mos $model $w $l $gates $stripes $body
}

# poly resistor in series segments joined on metal1
proc res {a b length segments body} {
    set l [grid [expr {double($length) / $segments}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx $segments]
    set shapes [cell_shapes $cell]
    lassign [place $cell $shapes] dx dy right
    set heads [lsort -real -index 0 [shift [dict get $shapes xpolycontact] $dx $dy]]
    set top {}
    set bottom {}
    foreach h $heads {if {[centre_y $h] > $dy} {lappend top $h} else {lappend bottom $h}}
    for {set k 0} {$k < $segments - 1} {incr k} {
        set pair [expr {$k % 2 ? $top : $bottom}]
        set h0 [lindex $pair $k]
        set h1 [lindex $pair [expr {$k + 1}]]
        set y [centre_y $h0]
        rect m1 [centre_x $h0] [expr {$y - 0.13}] [centre_x $h1] [expr {$y + 0.13}]
    }
    set first [lindex $top 0]
    set last [lindex [expr {$segments % 2 ? $bottom : $top}] end]
    foreach h [list $first $last] net [list $a $b] kind {fixed extend} {
        set y [expr {[centre_y $h] > $dy ? [lindex $h 3] - 0.35 : [lindex $h 1] + 0.35}]
        via1 [centre_x $h] $y
        term $net [expr {[centre_x $h] - 0.2}] [expr {[centre_x $h] + 0.2}] $y $kind
    }
    ring_tap $body [shift [dict get $shapes psubdiffcont] $dx $dy]
    slots $right
    return $cell
}

# MIM capacitor, both plates brought up on metal3
proc mim {top bottom size} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set shapes [cell_shapes $cell]
    lassign [place $cell $shapes] dx dy right
    lassign [bounds [shift [dict get $shapes metal3] $dx $dy]] x0 y0 x1 y1
    lassign [bounds [shift [dict get $shapes mimcapcontact] $dx $dy]] cx0 cy0 cx1 cy1
    set x [expr {$cx0 + 1.0}]
    set y [expr {$y1 + 1.8}]
    rect m4 [expr {$x - 0.22}] [expr {$cy1 - 0.5}] [expr {$x + 0.22}] $y
    via3 $x $y
    term $top [expr {$x - 0.2}] [expr {$x + 0.2}] $y m3
    set x [expr {$x1 - 0.6}]
    term $bottom [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$y1 - 0.3}] m3
    slots $right
    return $cell
}

# isolated p-well in deep n-well, its n-well ring on VDD
proc iso_begin {} {
    set ::cursor [expr {$::cursor + 6.0}]
    set ::iso {1e9 1e9 -1e9 -1e9}
}

proc iso_end {} {
    lassign $::iso x0 y0 x1 y1
    unset ::iso
    set x0 [expr {$x0 - 1.6}]; set y0 [expr {$y0 - 1.6}]
    set x1 [expr {$x1 + 1.6}]; set y1 [expr {$y1 + 1.6}]
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    sky130::deep_nwell_draw
    set x [expr {$x0 - 0.03}]
    set y [expr {$y0 - 0.03}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    term VDD [expr {$x - 0.2}] [expr {$x + 0.2}] $y
    slots [expr {$x1 + 0.4}]
    set ::cursor [expr {$::cursor + 4.5}]
}

# Cin and Cf capacitor array of the ccia core (cell ccia_caps)

namespace eval ccia_caps {
    # Core of 12 x 17 units in a ring of dummies. Rows alternate P and N, mirrored
    # about the centre column, which puts both Cin centroids on the array centre.
    variable rows 14
    variable columns 19
    variable centre_column 9
    variable centre_core {D P N P N CFP CFN N P N P D}

    # unit pitch, in internal units (0.005 um)
    variable pitch_x 2570
    variable pitch_y 2850

    # unit outline, from the generator's cell (origin at the unit centre)
    variable plate_x 1171
    variable plate_y 1025
    variable top_plate_x1 800
    variable top_plate_y 946
    variable bottom_strip_x0 1071

    # Buses in the gap above a unit row, from the top of its plates. No bottom-plate
    # tab of the row above may end within 1.34 um of the row below's mimcap (capm.11),
    # so those buses start 1.2 um up. The VSS bus lies under VGN as a shield.
    variable buses {
        VGP  {metal4 80 200}
        CP   {metal2 240 320}
        CN   {metal2 350 430}
        ON   {metal2 460 540}
        OP   {metal2 460 540}
        VSS  {metal2 570 770}
        VGN  {metal4 610 730}
        RING {metal2 80 200}
    }

    # tab positions across a unit
    variable plate_tab {-900 -800}
    variable ring_tab {-500 -400}
    variable top_tab {-100 100}

    # VGP and VGN nearest the array, so their buses cross no other spine
    variable spine_order {VGP VGN VSS CP CN ON OP}
    variable spine_width 200
    variable spine_space 200
}

# role of the unit at row, column (from 0 at the lower left)
proc ccia_caps::role {row column} {
    variable rows
    variable columns
    variable centre_column
    variable centre_core
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
        return D
    }
    set core_row [expr {$row - 1}]
    if {$column == $centre_column} {
        return [lindex $centre_core $core_row]
    }
    if {(abs($column - $centre_column) + $core_row) % 2 == 0} {
        return P
    }
    return N
}

proc ccia_caps::top_net {role} {
    return [dict get {P VGP CFP VGP N VGN CFN VGN D VSS} $role]
}

proc ccia_caps::bottom_net {role} {
    return [dict get {P CP CFP ON N CN CFN OP D VSS} $role]
}

# layer and y range of a bus in the gap above a row
proc ccia_caps::bus {name gap} {
    variable buses
    variable pitch_y
    variable plate_y
    lassign [dict get $buses $name] layer y0 y1
    set base [expr {$gap * $pitch_y + $plate_y}]
    return [list $layer [expr {$base + $y0}] [expr {$base + $y1}]]
}

proc ccia_caps::paint_box {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# via centred on x, y, with the kit's enclosures
proc ccia_caps::via {kind x y} {
    set half [dict get {via2 28 via3 32} $kind]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    sky130::${kind}_draw
}

proc draw_cap_array {} {
    namespace upvar ccia_caps rows rows columns columns pitch_x pitch_x pitch_y pitch_y \
        plate_x plate_x plate_y plate_y top_plate_x1 top_plate_x1 top_plate_y top_plate_y \
        bottom_strip_x0 bottom_strip_x0 plate_tab plate_tab ring_tab ring_tab top_tab top_tab \
        spine_order spine_order spine_width spine_width spine_space spine_space

    set caller [cellname list self]
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 9.85 l 9.85 nx 1 ny 1]

    # start from an empty cell
    load ccia_caps
    select top cell
    select area
    delete
    select clear
    pushbox

    # units and their tabs
    # taps(gap,bus) holds the x of every tap on a bus
    array set taps {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set role [ccia_caps::role $row $column]
            getcell $unit child 0 0 parent $x $y

            # bottom plate, down to its bus (the lowest row up to its own)
            set net [ccia_caps::bottom_net $role]
            if {$row == 0} {
                set gap 0
                set bus RING
                lassign $ring_tab x0 x1
                lassign [ccia_caps::bus $bus $gap] layer bus_y0 bus_y1
                set tab_y0 [expr {$y + $plate_y}]
                set tab_y1 $bus_y1
            } else {
                set gap [expr {$row - 1}]
                set bus $net
                lassign $plate_tab x0 x1
                lassign [ccia_caps::bus $bus $gap] layer bus_y0 bus_y1
                set tab_y0 $bus_y0
                set tab_y1 [expr {$y - $plate_y}]
            }
            set x0 [expr {$x + $x0}]
            set x1 [expr {$x + $x1}]
            ccia_caps::paint_box metal3 $x0 $tab_y0 $x1 $tab_y1
            ccia_caps::via via2 [expr {($x0 + $x1) / 2}] [expr {($bus_y0 + $bus_y1) / 2}]
            lappend taps($gap,$bus) $x0

            # top plate, P up and N down; a dummy's is tied to its bottom plate
            set x0 [expr {$x + [lindex $top_tab 0]}]
            set x1 [expr {$x + [lindex $top_tab 1]}]
            switch [ccia_caps::top_net $role] {
                VGP {
                    lassign [ccia_caps::bus VGP $row] layer bus_y0 bus_y1
                    ccia_caps::paint_box metal4 $x0 [expr {$y + $top_plate_y - 50}] $x1 $bus_y1
                    lappend taps($row,VGP) $x0
                }
                VGN {
                    lassign [ccia_caps::bus VGN [expr {$row - 1}]] layer bus_y0 bus_y1
                    ccia_caps::paint_box metal4 $x0 $bus_y0 $x1 [expr {$y - $top_plate_y + 50}]
                    lappend taps([expr {$row - 1}],VGN) $x0
                }
                VSS {
                    ccia_caps::paint_box metal4 [expr {$x + $top_plate_x1 - 50}] [expr {$y - 100}] \
                        [expr {$x + $bottom_strip_x0 + 50}] [expr {$y + 100}]
                }
            }
        }
    }

    # spines
    set spine_y0 [expr {-$plate_y}]
    set spine_y1 [expr {($rows - 1) * $pitch_y + $plate_y}]
    set x0 [expr {($columns - 1) * $pitch_x + $plate_x + $spine_space}]
    set spines [dict create]
    set spine_x [dict create]
    foreach net $spine_order {
        set x1 [expr {$x0 + $spine_width}]
        ccia_caps::paint_box metal3 $x0 $spine_y0 $x1 $spine_y1
        dict set spine_x $net [expr {($x0 + $x1) / 2}]
        dict set spines $net [lmap value [list $x0 $spine_y0 $x1 $spine_y1] {expr {$value * 0.005}}]
        set x0 [expr {$x1 + $spine_space}]
    }

    # buses, from the leftmost tap to the own spine
    foreach key [lsort [array names taps]] {
        lassign [split $key ,] gap bus
        set net [expr {$bus eq "RING" ? "VSS" : $bus}]
        lassign [ccia_caps::bus $bus $gap] layer y0 y1
        set left [::tcl::mathfunc::min {*}$taps($key)]
        set right [dict get $spine_x $net]
        ccia_caps::paint_box $layer $left $y0 [expr {$right + 60}] $y1
        ccia_caps::via [expr {$layer eq "metal2" ? "via2" : "via3"}] $right [expr {($y0 + $y1) / 2}]
    }

    # port labels
    set index 1
    foreach net $spine_order {
        lassign [dict get $spines $net] x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $net c metal3
        port make $index
        incr index
    }

    popbox
    select clear
    if {$caller ne "" && $caller ne "ccia_caps"} {
        load $caller
    }
    return $spines
}


# devices, in three rows from the bottom, each left to right
proc draw_rows {} {
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # signal path, next to the capacitor array
    row_begin ccia_row_signal

    # input chopper
    dev $nfet 10 0.15 2 INP straight CP VSS
    dev $nfet 10 0.15 2 INN cross CP VSS
    dev $nfet 10 0.15 2 INP cross CN VSS
    dev $nfet 10 0.15 2 INN straight CN VSS

    # chopper driver
    dev $pfet 0.84 0.15 1 chopb chop VDD VDD
    dev $nfet 0.42 0.15 1 chopb chop VSS VSS
    dev $pfet 0.84 0.15 1 chopd chopb VDD VDD
    dev $nfet 0.42 0.15 1 chopd chopb VSS VSS
    dev $pfet 8 0.15 2 sa1 chopb VDD VDD
    dev $pfet 8 0.15 2 straight cross sa1 VDD
    dev $nfet 2 0.15 1 straight chopb VSS VSS
    dev $nfet 2 0.15 1 straight cross VSS VSS
    dev $pfet 8 0.15 2 sb1 chopd VDD VDD
    dev $pfet 8 0.15 2 cross straight sb1 VDD
    dev $nfet 2 0.15 1 cross chopd VSS VSS
    dev $nfet 2 0.15 1 cross straight VSS VSS

    # reset switch and driver
    dev $nfet 40 0.15 4 CP rstd CN VSS
    dev $pfet 0.84 0.15 1 rstb rst VDD VDD
    dev $nfet 0.42 0.15 1 rstb rst VSS VSS
    dev $pfet 0.84 0.15 1 rstd rstb VDD VDD
    dev $nfet 0.42 0.15 1 rstd rstb VSS VSS

    # feedback reset and pseudo-resistors, each side in its own p-well
    iso_begin
    dev $nfet 0.42 0.15 1 VGP rstd ON ON
    dev $nfet 0.42 1 1 VGP VPR ON ON
    iso_end
    iso_begin
    dev $nfet 0.42 0.15 1 VGN rstd OP OP
    dev $nfet 0.42 1 1 VGN VPR OP OP
    iso_end

    # input pair
    row $plvt 20 1 TAIL TAIL [lrepeat 10 {VGP FN} {VGN FP} {VGN FP} {VGP FN}] VDD

    # current sinks
    row $nfet 22 4 VSS VSS [lrepeat 6 {NS FN} {NS FP} {NS FP} {NS FN}] VSS

    # cascode boost
    dev $plvt 30 2 1 BTAIL PB VDD VDD
    row $pfet 20 0.5 BTAIL BTAIL {{FN BOOSTN} {NCS VSS} {FP BOOSTP}} VDD
    dev $nfet 6 4 1 BOOSTN IB_OTA VSS VSS
    dev $nfet 6 4 1 BOOSTP IB_OTA VSS VSS

    # NMOS cascodes
    dev $nfet 50 1 2 DN BOOSTN FN VSS
    dev $nfet 50 1 2 DP BOOSTP FP VSS
    dev $nfet 50 1 2 DP BOOSTP FP VSS
    dev $nfet 50 1 2 DN BOOSTN FN VSS
    row_end {VGP VSS VGN VDD CP CN ON OP}

    # tail, tops and output
    row_begin ccia_row_output

    # tail and common-mode feedback lag
    row $plvt 20 2 VDD VDD [lrepeat 44 {PB TAIL}] VDD
    dev $nfet 9 1 1 TAIL CMR VSS VSS
    dev $nfet 23 1 1 TAIL CMLAG VSS VSS
    res CMR CMLAG 300 12 VSS
    mim CMLAG VSS 30

    # top sources and cascodes
    dev $plvt 60 2 3 TN PB VDD VDD
    dev $plvt 60 2 3 TP PB VDD VDD
    dev $plvt 60 2 3 TP PB VDD VDD
    dev $plvt 60 2 3 TN PB VDD VDD
    dev $plvt 80 2 4 DN VCP TN VDD
    dev $plvt 80 2 4 DP VCP TP VDD
    dev $plvt 80 2 4 DP VCP TP VDD
    dev $plvt 80 2 4 DN VCP TN VDD

    # common-mode feedback
    dev $plvt 30 2 1 CT1 PB VDD VDD
    row $plvt 20 0.5 CT1 CT1 {{OP CMX} {VCM CMR} {VCM CMR} {OP CMX}} VDD
    row $plvt 20 0.5 CT2 CT2 {{ON CMX} {VCM CMR} {VCM CMR} {ON CMX}} VDD
    dev $plvt 30 2 1 CT2 PB VDD VDD
    dev $nfet 4 1 1 CMR CMR VSS VSS
    dev $nfet 4 1 1 CMX CMX VSS VSS

    # output chopper
    dev $nlvt 10 0.15 2 OP straight OUTP VSS
    dev $nlvt 10 0.15 2 ON cross OUTP VSS
    dev $nlvt 10 0.15 2 OP cross OUTN VSS
    dev $nlvt 10 0.15 2 ON straight OUTN VSS
    row_end {}

    # bias
    row_begin ccia_row_bias

    # pseudo-resistor bias
    dev $plvt 0.42 12 1 QX PB VDD VDD
    dev $plvt 0.42 4 1 VPR PB VDD VDD
    dev $nfet 2.4 4 1 QY IB_OTA VSS VSS
    iso_begin
    for {set k 0} {$k < 20} {incr k} {dev $nfet 0.42 1 1 QX QX VCM VCM}
    iso_end
    iso_begin
    row $nfet 10 0.5 QY QY [concat [lrepeat 30 {VPR VPR}] {{QX VDD}} [lrepeat 30 {VPR VPR}]] QY
    iso_end

    # common-mode reference
    dev $plvt 20 2 1 VCM PB VDD VDD
    res VDD VCM 206.6 9 VSS
    res VCM VSS 36 2 VSS
    mim VCM VSS 20

    # bias core
    dev $nfet 24 4 1 NBD IB_OTA VSS VSS
    dev $nfet 40 2 2 IB_OTA VCN NBD VSS
    dev $nfet 24 4 1 NPD IB_OTA VSS VSS
    dev $nfet 40 2 2 PB VCN NPD VSS
    dev $plvt 40 2 2 PBD PB VDD VDD
    dev $plvt 40 2 2 PB VCP PBD VDD

    # cascode gates
    dev $pfet 0.42 4 1 VCN VSS VDD VDD
    dev $plvt 20 2 1 VCN PB VDD VDD
    dev $nfet 27 2 2 VCN VCN NCS VSS
    res NCS VSS 18.5 1 VSS
    dev $nfet 12 4 1 VCP IB_OTA VSS VSS
    dev $plvt 27 2 2 VCP VCP PCS VDD
    res VDD PCS 45 2 VSS

    # tail replica
    dev $plvt 40 2 2 RT PB VDD VDD
    dev $plvt 42 1 2 NS VCM RT VDD
    dev $nfet 24 4 1 NSD NS VSS VSS
    dev $nfet 40 2 2 NS VCN NSD VSS
    row_end {}
}

# drawing
set ::rows {}
set ports {VDD VSS IB_OTA INP INN VGP VGN OUTP OUTN chop rst DP DN OP ON}
if {[catch {
    draw_rows

    set ::top ccia_core
    load ccia_core
    set spines [draw_cap_array]
    load ccia_core

    # capacitor array to the left
    # The array's own buses cross its spines at every unit gap. Its unit row 6 sits at -10 um,
    # so the first row's channel, whose first tracks are the array's nets, crosses the spines
    # between gaps. VSS lies between the virtual grounds and VDD above them, because a
    # coupling from a virtual ground to an output adds to Cf (1 fF is 0.5 % of the gain).
    box values 0 0 0 0
    getcell ccia_caps child 0 0 parent 0 [expr {round(-95.5 * 200)}]
    set array_right 0
    dict for {net spine} $spines {set array_right [expr {max($array_right, [lindex $spine 2])}]}

    # own spines, for the ports and the nets of more than one row
    set count [dict create]
    foreach row $::rows {foreach net [dict keys [lindex $row 1]] {dict incr count $net}}
    set own {}
    dict for {net n} $count {if {$n > 1 || $net in $ports} {lappend own $net}}
    foreach net $ports {if {![dict exists $count $net]} {error "port $net is on no row"}}
    set spine_x [dict create]
    set x [expr {$array_right + 3.0}]
    foreach net $own {dict set spine_x $net $x; set x [expr {$x + 0.8}]}
    set rows_x [grid [expr {$x + 3.0}]]

    # rows stacked up from the first, each 2 um above the last one's channel
    set y 0.0
    set first 1
    set reach [dict create]
    foreach row $::rows {
        lassign $row cell tracks bottom top right
        if {!$first} {set y [grid [expr {$y - $bottom + 2.0}]]}
        box values 0 0 0 0
        getcell $cell child 0 0 parent [expr {round($rows_x * 200)}] [expr {round($y * 200)}]
        dict for {net line} $tracks {
            lassign $line x0 x1 ty
            set ty [expr {$ty + $y}]
            set left [expr {$x0 + $rows_x}]
            if {[dict exists $spine_x $net]} {
                set sx [dict get $spine_x $net]
                via3 $sx $ty
                set left [expr {$sx - 0.22}]
                dict lappend reach $net $ty
            }
            if {$first && [dict exists $spines $net]} {
                set ax [centre_x [dict get $spines $net]]
                via3 $ax $ty
                set left [expr {$ax - 0.22}]
            }
            rect m4 $left [expr {$ty - 0.2}] [expr {$x0 + $rows_x + 0.4}] [expr {$ty + 0.2}]
        }
        set y [expr {$y + $top}]
        set first 0
    }
    dict for {net sx} $spine_x {
        set ys [dict get $reach $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.22}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.22, $y0 + 2.0)}]
        rect m3 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
    }

    # ports, labelled on their spines
    set index 1
    foreach net $ports {
        set sx [dict get $spine_x $net]
        set ty [lindex [dict get $reach $net] 0]
        box values [grid [expr {$sx - 0.2}]]um [grid [expr {$ty + 0.3}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$ty + 0.7}]]um
        label $net c metal3
        port make $index
        incr index
    }

    # the GDS first, as the full DRC style changes Magic's output style
    gds write ../ccia_core.gds
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts "drc: $why ([llength $boxes])"
    }
    if {$errors} {error "$errors Magic DRC errors"}
} message]} {
    puts stderr "layout: $::errorInfo"
    exit 1
}
quit -noprompt
