# Device drawing shared by the layout scripts

# Grid and rules, in Magic's internal units of 5 nm
proc u {microns} {return [expr {int(round($microns * 200.0))}]}
set gap_unit [u 0.6]
set gap_group [u 2.0]
set stub [u 0.28]
set track_width [u 0.34]
set track_pitch [u 0.7]

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Vias centred on (x, y). Each metal is stretched along the wire that it joins ("h" or "v").
proc stretch {x y half long dir} {
    if {$dir eq "h"} {
        return [list [expr {$x - $half - $long}] [expr {$y - $half}] [expr {$x + $half + $long}] [expr {$y + $half}]]
    }
    return [list [expr {$x - $half}] [expr {$y - $half - $long}] [expr {$x + $half}] [expr {$y + $half + $long}]]
}
proc via1 {x y m1dir m2dir} {
    rect m1 {*}[stretch $x $y 26 10 $m1dir]
    rect m2 {*}[stretch $x $y 26 10 $m2dir]
    rect via1 {*}[stretch $x $y 26 0 h]
}
proc via2 {x y} {
    rect m2 {*}[stretch $x $y 28 10 v]
    rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
    rect via2 {*}[stretch $x $y 28 0 h]
}
proc via3 {x y} {
    rect m3 {*}[stretch $x $y 32 10 h]
    rect m4 {*}[stretch $x $y 33 10 v]
    rect via3 {*}[stretch $x $y 32 0 h]
}
proc mcon {x y} {
    rect li {*}[stretch $x $y 17 0 h]
    rect mcon {*}[stretch $x $y 17 0 h]
    rect m1 {*}[stretch $x $y 17 6 h]
}

# Read the schematic
proc read_schematic {path cell} {
    set devices [dict create]
    set inside 0
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower [lindex [split $line $] 0]]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {set inside 1; continue}
        if {$first eq ".ends"} {set inside 0; continue}
        if {!$inside || ![string match x* $first]} continue
        set model_at [lsearch -glob $words sky130_fd_pr__*]
        set params [dict create nf 1]
        foreach word [lrange $words [expr {$model_at + 1}] end] {
            lassign [split $word =] key value
            dict set params $key $value
        }
        dict set devices $first [dict create nets [lrange $words 1 [expr {$model_at - 1}]] \
            model [lindex $words $model_at] params $params]
    }
    return $devices
}
# Check that the rows hold every device
proc check_rows {cell devices rows} {
    set placed {}
    foreach group $rows {
        if {[lindex $group 0] eq "at"} continue
        foreach name [lindex $group 1] {
            if {![string match dummy:* $name]} {lappend placed $name}
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $placed} {puts stderr "$cell: $name is in no row"; exit 1}
    }
    foreach name [lsort -unique $placed] {
        if {![dict exists $devices $name]} {puts stderr "$cell: $name is not in the schematic"; exit 1}
    }
}

# Generate one kit cell and note its metal
set cell_geometry [dict create]
proc generate {kind args} {
    global out cell_geometry
    set name [magic::gencell_makecell sky130::$kind {*}$args]
    if {![dict exists $cell_geometry $name]} {
        set here [cellname list self]
        load $name
        save [file join $out cells $name]
        load $here
        dict set cell_geometry $name [read_mag [file join $out cells $name.mag]]
    }
    return $name
}

# Rectangles of one cell, by layer
proc read_mag {path} {
    set handle [open $path]
    set layers [dict create]
    set layer ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $handle
    return $layers
}

# Bounding box of the metal around each contact of a transistor cell
proc mos_contacts {name} {
    global cell_geometry
    set layers [dict get $cell_geometry $name]
    set diffusion {}
    foreach layer {ndiff pdiff} {
        if {[dict exists $layers $layer]} {lappend diffusion {*}[dict get $layers $layer]}
    }
    set top [lindex [lsort -integer [lmap r $diffusion {lindex $r 3}]] end]
    set bottom [lindex [lsort -integer [lmap r $diffusion {lindex $r 1}]] 0]
    set strips {}
    set gates {}
    foreach cut [dict get $layers viali] {
        lassign $cut x1 y1 x2 y2
        set box $cut
        foreach r [dict get $layers metal1] {
            lassign $r a b c d
            if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} {
                lassign $box p q s t
                set box [list [expr {min($p, $a)}] [expr {min($q, $b)}] [expr {max($s, $c)}] [expr {max($t, $d)}]]
            }
        }
        if {$y1 >= $top} {lappend gates $box} elseif {$y2 > $bottom} {lappend strips $box}
    }
    set strips [lsort -integer -index 0 $strips]
    return [dict create strips $strips gates $gates top $top bottom $bottom]
}

# Stubs wait here until the channel is known: {net x y direction}
set stubs {}
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# Row coordinates: v grows from the row's far edge toward the channel
proc at {row v} {
    return [expr {[dict get $::rows $row sense] * $v}]
}

# Place a kit cell with its origin at x and v, mirrored in the top row
proc place {row name x v} {
    if {[dict get $::rows $row sense] < 0} {
        return [getcell $name v child 0 0 parent $x [at $row $v]]
    }
    return [getcell $name child 0 0 parent $x [at $row $v]]
}

# Row tap strip from x1 to x2, li and m1 on top
set tap_top [u 0.41]
set source_bar [list [u 0.5] [u 0.73]]
set diffusion_start [u 0.9]
proc tap_strip {row kind x1 x2 v0} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 [at $row $v0] $x2 [at $row [expr {$v0 + 82}]]
    rect $contact [expr {$x1 + 24}] [at $row [expr {$v0 + 24}]] [expr {$x2 - 24}] [at $row [expr {$v0 + 58}]]
    rect li [expr {$x1 + 8}] [at $row [expr {$v0 + 8}]] [expr {$x2 - 8}] [at $row [expr {$v0 + 74}]]
    rect mcon [expr {$x1 + 40}] [at $row [expr {$v0 + 24}]] [expr {$x2 - 40}] [at $row [expr {$v0 + 58}]]
    rect m1 [expr {$x1 + 28}] [at $row [expr {$v0 + 18}]] [expr {$x2 - 28}] [at $row [expr {$v0 + 64}]]
}

# Size of one unit of an instance that appears count times
proc unit_size {instance count} {
    global devices
    set params [dict get $devices $instance params]
    set nf [dict get $params nf]
    if {$nf % $count != 0} {error "$instance: nf=$nf does not split into $count units"}
    set w [format %.3f [expr {double([dict get $params w]) / $nf}]]
    return [list $w [dict get $params l] [expr {$nf / $count}]]
}

# One transistor unit with its left edge at x. Returns the right edge.
proc mos_unit {row x v0 model w l nf nets tie stub_source} {
    global diffusion_start source_bar
    lassign $nets drain gate source
    set name [generate $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    set contacts [mos_contacts $name]
    set strips [dict get $contacts strips]
    set top [dict get $contacts top]
    set bottom [dict get $contacts bottom]
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set left [expr {[lindex $first 0] - 150}]
    set xc [expr {$x - $left}]
    set vc [expr {$v0 + $diffusion_start - $bottom}]
    set vd [expr {$vc + ($top + $bottom) / 2}]

    # Place the cell, mirrored in the top row
    place $row $name $xc $vc

    # Sources down to the bar, drains onto an m2 bar
    lassign $source_bar sb0 sb1
    set sbar0 [expr {$v0 + $sb0}]
    set sbar1 [expr {$v0 + $sb1}]
    set drains {}
    set n 0
    foreach strip $strips {
        lassign $strip a b c d
        set sx [expr {($a + $c) / 2}]
        if {$n % 2 == 0} {
            rect m1 [expr {$xc + $a}] [at $row $sbar0] [expr {$xc + $c}] [at $row [expr {$vc + $bottom}]]
            set source_end [expr {$xc + $c}]
        } else {
            via1 [expr {$xc + $sx}] [at $row $vd] v h
            lappend drains [expr {$xc + $sx}]
        }
        incr n
    }
    set sx [expr {$xc + ([lindex $first 0] + [lindex $first 2]) / 2}]
    set source_via [expr {$sx - 120}]
    rect m1 [expr {$source_via - 36}] [at $row $sbar0] $source_end [at $row $sbar1]
    via1 $source_via [at $row [expr {($sbar0 + $sbar1) / 2}]] h v
    rect m2 [lindex $drains 0] [at $row [expr {$vd - 26}]] [lindex $drains end] [at $row [expr {$vd + 26}]]
    if {$tie} {
        rect m1 [expr {$source_via - 36}] [at $row [expr {$v0 + 60}]] $source_end [at $row $sbar1]
    }
    if {$stub_source} {
        stub $source $source_via [at $row [expr {($sbar0 + $sbar1) / 2}]]
    }
    stub $drain [lindex $drains end] [at $row $vd]

    # Gate pads joined by an m1 bar
    set gv0 1e9
    set gv1 -1e9
    set gx0 1e9
    foreach pad [dict get $contacts gates] {
        lassign $pad a b c d
        set gv0 [expr {min($gv0, $b)}]
        set gv1 [expr {max($gv1, $d)}]
        set gx0 [expr {min($gx0, $a)}]
    }
    set gate_via [expr {$xc + [lindex $last 2] + 140}]
    rect m1 [expr {$xc + $gx0}] [at $row [expr {$vc + $gv0}]] [expr {$gate_via + 36}] [at $row [expr {$vc + $gv1}]]
    via1 $gate_via [at $row [expr {$vc + ($gv0 + $gv1) / 2}]] h v
    stub $gate $gate_via [at $row [expr {$vc + ($gv0 + $gv1) / 2}]]
    return [list [expr {$gate_via + 60}] [expr {$vc + $gv1}]]
}

# A row of transistor units on one tap strip
proc unit_sequence {row kind x names} {
    global devices gap_unit
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set counts [dict create]
    foreach name $names {dict incr counts $name}
    set start $x
    set x [expr {$x + [u 0.9]}]
    set height 0
    foreach name $names {
        if {[string match dummy:* $name]} {
            set like [string range $name 6 end]
            lassign [unit_size $like [dict get $counts $like]] w l nf
            set model [dict get $devices $like model]
            set nets [list $supply $supply $supply]
            set tie 1
        } else {
            lassign [unit_size $name [dict get $counts $name]] w l nf
            set model [dict get $devices $name model]
            lassign [dict get $devices $name nets] drain gate source body
            if {$body ne $supply} {error "$name: body $body is not $supply"}
            set nets [list $drain $gate $source]
            set tie [expr {$source eq $supply}]
        }
        lassign [mos_unit $row $x 0 $model $w $l $nf $nets $tie [expr {!$tie}]] x top
        set height [expr {max($height, $top)}]
        set x [expr {$x + $gap_unit}]
    }
    set end [expr {$x - $gap_unit}]
    tap_strip $row $kind $start $end 0
    stub $supply [expr {$start + 80}] [at $row 41]
    via1 [expr {$start + 80}] [at $row 41] h v

    # One n-well over a run of pfets and its tap
    if {$kind eq "p"} {
        rect nwell [expr {$start - 40}] [at $row -40] [expr {$end + 40}] [at $row [expr {$height + 40}]]
    }
    return [list $end $height]
}
