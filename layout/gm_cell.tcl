# gm_cell layout

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root spice gm_cell.spice]
set out [file join $root build layout]
file mkdir [file join $out cells]
addpath [file join $out cells]

# Every size comes from the schematic. Only the arrangement below is set here.
#   seq      units in one row, side by side, on a tap strip
#   ring     a seq with a substrate tap ring around it
#   dnw      isolated p-wells in one deep n-well, each unit's body on its source
#   res      poly resistors side by side
#   stack    long poly resistors laid across the row, one above the other
#   mim      MIM capacitors
#   lead     the metal lead across the degeneration: its inner and outer net, finger count and length (um)
# A device that appears k times is drawn as k units of nf/k fingers each.
# dummy:NAME is a unit shaped like NAME's, with every terminal on the row's supply.
# The half rows hold the p side's devices, listed from the axis outward. The n side is
# their mirror image, and the script finds each device's twin in the schematic.
# xsup gets one finger a unit, because below L = 0.26 um the generator
# puts the gate contacts of a multi-finger device on alternate ends.
set half_bottom {
    {ring {dummy:xm2p xsdp xpfn xm2p xm2p xm9p xm9p xm9p xsgp dummy:xm9p}}
    {dnw {xm1p}}
    {res {xrdp1 xrdp2 xrdp3}}
    {res {xrs2p_1 xrs2p_2 xrs9p_1 xrs9p_2 xrs9p_3}}
    {res {xrsfn_1 xrsfn_2 xrsfn_3 xrsfn_4 xrsfn_5 xrsfn_6 xrsfn_7 xrsfn_8 xrsfn_9 xrsfn_10 xrsfn_11 xrsfn_12}}
    {seq {xcnp}}
    {ring {dummy:xca1 xca1 xca2 dummy:xca1 xtca}}
}
set half_top {
    {lead {{xn xp} 13 25}}
    {seq {xipp}}
    {res {xrgp xlsp_1 xlsp_2 xlkp_1 xlkp_2 xlkp_3 xlkp_4 xlkp_5 xlkp_6 xlkp_7}}
    {mim {xcbp}}
    {res {xrsip}}
    {seq {xsup xsup xcpp xobp xoap}}
}

# Devices that have no twin, placed beyond the p side's outer edge
set shared_bottom {
    {res {xrcm}}
    {seq {xksn xmb6 xmb3 xmb1 xmb0 xpdn xsbn xscn xmbk}}
}
set shared_top {
    {seq {xksp xclf xcls xskk xscm xscp xsbp xpdp xmb5 xmb4 xmb2 xsbi xmbi}}
    {res {xrsib_10 xrsib_9 xrsib_8 xrsib_7 xrsib_6 xrsib_5 xrsib_4 xrsib_3 xrsib_2 xrsib_1}}
}

# Nets of the two sides differ in their last p or n (xp and xn, rfp3 and rfn3). These
# pairs are named otherwise, and these look like pairs but are shared.
set extra_pairs {tca tcb}
set shared_nets {vcn vcp}

# Channel tracks from the bottom row up, one net pair at a time. Nets on one line share
# a track where their spans do not overlap, a pair's p side left of the axis and its n
# side right of it. vss and vdd tracks run the whole width. The follower loop's nets lie at the bottom with an empty track on
# each side, because every femtofarad there adds about 0.02 degree of lag at 10 MHz.
set track_table {
    vss
    {}
    {gp gn}
    {}
    xp
    {}
    xn
    {}
    dp
    {}
    dn
    {}
    vss
    {cnp cnn}
    {outp outn inp inn}
    vss
    {cpp cpn sip sin pdb}
    {s2p s2n tca tcb sib}
    {s9p s9n}
    {sfn sfp}
    xm
    vcm
    sen
    vcmfb
    cmg
    kick
    ib
    pd
    vcn
    vcp
    vbp
    vbi
    vdd
    {}
    {sp sn}
}

# Grid and rules, in Magic's internal units of 5 nm
proc u {microns} {return [expr {int(round($microns * 200.0))}]}
set gap_unit [u 0.6]
set gap_group [u 2.0]
set axis_gap [u 2.0]
set shared_gap [u 4.0]
set stub [u 0.28]
set track_width [u 0.34]
set track_pitch [u 0.7]
set rail_width [u 2.2]
set ring_clear [u 0.7]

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
proc read_schematic {path} {
    set devices [dict create]
    set inside 0
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "gm_cell"} {set inside 1; continue}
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
set devices [read_schematic $schematic]
puts "gm_cell: [dict size $devices] devices read from spice/gm_cell.spice"

# Count each net's device terminals, bodies left out
set terminals [dict create]
dict for {name device} $devices {
    set nets [dict get $device nets]
    if {[string match *fet* [dict get $device model]]} {set nets [lrange $nets 0 2]}
    if {[string match *res* [dict get $device model]]} {set nets [lrange $nets 0 1]}
    foreach net $nets {dict incr terminals $net}
}

# Net of the other side
proc twin_net {net} {
    set at [lsearch -exact $::extra_pairs $net]
    if {$at >= 0} {return [lindex $::extra_pairs [expr {$at ^ 1}]]}
    if {$net in $::shared_nets} {return $net}
    for {set i [expr {[string length $net] - 1}]} {$i >= 0} {incr i -1} {
        set letter [string index $net $i]
        if {$letter ni {p n}} continue
        set other [string replace $net $i $i [expr {$letter eq "p" ? "n" : "p"}]]
        if {[dict exists $::terminals $other]} {return $other}
        return $net
    }
    return $net
}

# Find the device of the other side: same model and sizes, every net swapped
proc find_twin {name} {
    global devices
    set device [dict get $devices $name]
    set nets [lmap net [dict get $device nets] {twin_net $net}]
    set exact {}
    set reversed {}
    dict for {other entry} $devices {
        if {[dict get $entry model] ne [dict get $device model]} continue
        if {[dict get $entry params] ne [dict get $device params]} continue
        set theirs [dict get $entry nets]
        if {$theirs eq $nets} {
            lappend exact $other
        } elseif {$other ne $name && [llength $nets] <= 3 && [lrange $nets 2 end] eq [lrange $theirs 2 end]
                && [lrange $theirs 0 1] eq [lreverse [lrange $nets 0 1]]} {
            lappend reversed $other
        }
    }

    # Two-terminal devices may have their ends the other way round. Among parallel units,
    # the one named like the device is its twin.
    set found [expr {[llength $exact] > 0 ? $exact : $reversed}]
    if {[llength $found] > 1} {
        set letter [lindex [regexp -inline {([pn])[^pn]*$} $name] 1]
        set named [regsub {[pn]([^pn]*)$} $name [expr {$letter eq "p" ? "n" : "p"}]\\1]
        if {$named in $found} {set found [list $named]}
    }
    if {[llength $found] != 1} {error "$name: [llength $found] mirror devices in the schematic ($found)"}
    return [lindex $found 0]
}

# Check that every device is placed, and that each half-row device has a twin
set placed {}
set twins [dict create]
foreach group [concat $half_bottom $half_top] {
    if {[lindex $group 0] eq "lead"} continue
    foreach name [lindex $group 1] {
        if {[string match dummy:* $name]} continue
        if {![dict exists $devices $name]} {puts stderr "gm_cell: $name is not in the schematic"; exit 1}
        if {[catch {find_twin $name} twin]} {puts stderr "gm_cell: $twin"; exit 1}
        dict set twins $name $twin
        lappend placed $name $twin
    }
}
foreach group [concat $shared_bottom $shared_top] {
    foreach name [lindex $group 1] {
        if {![string match dummy:* $name]} {lappend placed $name}
    }
}
foreach name [dict keys $devices] {
    if {$name ni $placed} {puts stderr "gm_cell: $name is in no row"; exit 1}
}
foreach name [lsort -unique $placed] {
    if {![dict exists $devices $name]} {puts stderr "gm_cell: $name is not in the schematic"; exit 1}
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

# Rectangles of one cell, by layer, in internal units. Magic saves a cell with no
# half-lambda edges in whole lambda and leaves out its magscale line.
proc read_mag {path} {
    set handle [open $path]
    set layers [dict create]
    set layer ""
    set scale 2
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [lmap value [list $a $b $c $d] {expr {$value * $scale}}]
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

# Stubs wait here until the channel is known: {net x y}
set stubs {}
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# Row coordinates: v grows from the row's far edge toward the channel. A group is lifted
# so that its channel edge meets the row's, and only its supply straps reach back to the rail.
set lift 0
proc at {row v} {
    return [expr {[dict get $::rows $row sense] * ($v + $::lift)}]
}

# Place a kit cell with its origin at x and v, mirrored in the top row
proc place {row name x v} {
    if {[dict get $::rows $row sense] < 0} {
        return [getcell $name v child 0 0 parent $x [at $row $v]]
    }
    return [getcell $name child 0 0 parent $x [at $row $v]]
}

# Tap from (x1, v1) to (x2, v2), 0.41 um across, li and m1 on top
proc tap_box {row kind x1 v1 x2 v2} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set horizontal [expr {($x2 - $x1) >= ($v2 - $v1)}]
    rect $diff $x1 [at $row $v1] $x2 [at $row $v2]
    foreach {layer across along} [list $contact 24 24 li 8 8 mcon 24 40 m1 18 28] {
        if {$horizontal} {
            rect $layer [expr {$x1 + $along}] [at $row [expr {$v1 + $across}]] [expr {$x2 - $along}] [at $row [expr {$v2 - $across}]]
        } else {
            rect $layer [expr {$x1 + $across}] [at $row [expr {$v1 + $along}]] [expr {$x2 - $across}] [at $row [expr {$v2 - $along}]]
        }
    }
}
set tap_top [u 0.41]
set source_bar [list [u 0.5] [u 0.73]]
set diffusion_start [u 0.9]
proc tap_strip {row kind x1 x2 v0} {
    tap_box $row $kind $x1 $v0 $x2 [expr {$v0 + 82}]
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

# One transistor unit with its left edge at x. Returns the right edge, the top and the source via.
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
    stub $drain [lindex $drains 0] [at $row $vd]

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
    return [list [expr {$gate_via + 60}] [expr {$vc + $gv1}] $source_via]
}

# A row of transistor units on one tap strip, with a rail via at every unit on the supply
proc unit_sequence {row kind x names ring} {
    global devices gap_unit ring_clear
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set counts [dict create]
    foreach name $names {dict incr counts $name}

    # Report the finger widths of an array, so that a copy of another width shows
    if {$ring} {
        set widths {}
        foreach name [lsort -unique [lmap name $names {string map {dummy: ""} $name}]] {
            lappend widths "$name [lindex [unit_size $name [dict get $counts $name]] 0]"
        }
        puts "gm_cell:   finger widths (um): [join $widths {, }]"
    }
    set start $x
    set x [expr {$x + [u 0.9]}]
    if {$ring} {set x [expr {$x + $ring_clear}]}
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
        lassign [mos_unit $row $x 0 $model $w $l $nf $nets $tie [expr {!$tie}]] x top source_via
        if {$tie} {
            rect m2 [expr {$source_via - 26}] [at $row [expr {-$::lift}]] [expr {$source_via + 26}] [at $row [u 0.6]]
        }
        set height [expr {max($height, $top)}]
        set x [expr {$x + $gap_unit}]
    }
    set end [expr {$x - $gap_unit}]
    if {$ring} {set end [expr {$end + $ring_clear}]}
    tap_strip $row $kind $start $end 0
    stub $supply [expr {$start + 80}] [at $row 41]
    via1 [expr {$start + 80}] [at $row 41] h v

    # Close a substrate ring with two sides and a strip on the channel side
    if {$ring} {
        set ring_top [expr {$height + [u 0.5]}]
        tap_box $row $kind $start 0 [expr {$start + 82}] [expr {$ring_top + 82}]
        tap_box $row $kind [expr {$end - 82}] 0 $end [expr {$ring_top + 82}]
        tap_box $row $kind $start $ring_top $end [expr {$ring_top + 82}]
        set height [expr {$ring_top + 82}]
    }

    # One n-well over a run of pfets and its tap
    if {$kind eq "p"} {
        rect nwell [expr {$start - 40}] [at $row -40] [expr {$end + 40}] [at $row [expr {$height + 40}]]
    }
    return [list $end $height]
}

# Isolated p-wells in one deep n-well, a body tie in each. Each well's area and perimeter
# are kept by its net for the junction diodes.
set wells [dict create]
proc deep_well {row x names} {
    global devices wells
    set counts [dict create]
    foreach name $names {dict incr counts $name}
    set ring [u 1.03]
    set margin [u 0.5]
    set wall [u 1.0]
    set inner [expr {$x + [u 0.4] + $ring + $margin}]
    set v0 [expr {[u 0.4] + $ring + $margin}]
    set island $inner
    set height 0
    set walls {}
    set bodies {}
    foreach name $names {
        lassign [unit_size $name [dict get $counts $name]] w l nf
        lassign [dict get $devices $name nets] drain gate source body
        if {$body ne $source} {error "$name: body $body is not its source $source"}
        lassign [mos_unit $row $island $v0 [dict get $devices $name model] $w $l $nf [list $drain $gate $source] 1 1] right top
        tap_strip $row n $island $right $v0
        set height [expr {max($height, $top)}]
        lappend walls [expr {$right + $margin}]
        lappend bodies $body
        set island [expr {$right + 2 * $margin + $wall}]
    }
    set walls [lrange $walls 0 end-1]
    set x1 [expr {$island - $margin - $wall + $margin + $ring}]
    set vtop [expr {$height + $margin + $ring}]
    set x0 [expr {$x + [u 0.4]}]

    # Ring, then walls between the wells
    box values $x0 [at $row [u 0.4]] $x1 [at $row $vtop]
    if {[dict get $::rows $row sense] < 0} {error "deep n-well is drawn in the bottom row only"}
    sky130::deep_nwell_draw
    foreach wx $walls {
        rect nwell $wx [at $row [u 0.4]] [expr {$wx + $wall}] [at $row $vtop]
    }
    set tap_x [expr {$x0 + [u 0.5]}]
    mcon $tap_x [at $row [expr {$vtop + 6}]]
    via1 $tap_x [at $row [expr {$vtop + 6}]] h v
    stub vdd $tap_x [at $row [expr {$vtop + 6}]]

    # P-well islands inside the ring's n-well, in um
    set lefts [concat [list [expr {$x0 + $ring}]] [lmap wx $walls {expr {$wx + $wall}}]]
    set rights [concat $walls [list [expr {$x1 - $ring}]]]
    set depth [expr {($vtop - $ring - [u 0.4] - $ring) / 200.0}]
    foreach body $bodies left $lefts right $rights {
        set width [expr {($right - $left) / 200.0}]
        lassign {0 0} area perimeter
        if {[dict exists $wells $body]} {lassign [dict get $wells $body] area perimeter}
        dict set wells $body [list [expr {$area + $width * $depth}] [expr {$perimeter + 2 * ($width + $depth)}]]
    }
    return [list [expr {$x1 + [u 0.4]}] [expr {$vtop + [u 0.4]}]]
}

# Poly resistors side by side. An end on the row's supply goes down to the rail. Neighbours
# that share a net have it on the same end and are joined there on m1. Every other end is
# brought toward the channel, except a net that only the two neighbours use.
proc resistors {row x names} {
    global devices terminals
    set supply [expr {[dict get $::rows $row kind] eq "n" ? "vss" : "vdd"}]
    set height 0
    set before {}
    set index 0
    foreach name $names {
        set next [lindex $names [incr index]]
        set next_nets [expr {$next eq "" ? {} : [lrange [dict get $devices $next nets] 0 1]}]
        set model [dict get $devices $name model]
        set l [dict get $devices $name params l]
        set w [expr {[string range $model end-3 end-3] + [string range $model end-1 end] / 100.0}]
        set cell [generate $model w $w l $l guard 0]
        set layers [dict get $::cell_geometry $cell]
        set pads [lsort -integer -index 1 [lmap r [dict get $layers viali] {set r}]]
        set half_w [lindex [lindex $pads 0] 2]
        set reach [lindex [lindex $pads end] 3]
        set xc [expr {$x + $half_w + [u 0.2]}]
        set vc [expr {[u 0.5] + $reach}]
        place $row $cell $xc $vc
        set near_v [expr {$vc + ([lindex [lindex $pads end] 1] + $reach) / 2}]
        set far_v [expr {$vc + ([lindex [lindex $pads 0] 1] + [lindex [lindex $pads 0] 3]) / 2}]

        # Choose the ends: a net shared with the neighbour where it has it, else the supply far
        lassign [dict get $devices $name nets] near far
        lassign [concat $before {{} {} {}}] before_x before_near before_far
        if {$near in [list $before_near $before_far] || $far in [list $before_near $before_far]} {
            if {$far eq $before_near || $near eq $before_far} {lassign [list $far $near] near far}
        } elseif {$near eq $supply} {
            lassign [list $far $near] near far
        }

        # Join the near end to the neighbour's, or bring it to the channel
        set joined [expr {[llength $before] > 0 && [lindex $before 1] eq $near}]
        if {$joined} {
            rect m1 [lindex $before 0] [at $row [expr {$near_v - 30}]] $xc [at $row [expr {$near_v + 30}]]
        }
        set local [expr {[dict get $terminals $near] == 2 && ($joined || $near in $next_nets)}]
        if {!$local} {
            via1 $xc [at $row $near_v] v v
            stub $near $xc [at $row $near_v]
        }

        # Take the far end to the rail, to the neighbour or to the channel beside the resistor
        set side [expr {$xc + $half_w + [u 0.45]}]
        set joined [expr {[llength $before] > 0 && [lindex $before 2] eq $far}]
        if {$far eq $supply} {
            via1 $xc [at $row $far_v] h v
            rect m2 [expr {$xc - 26}] [at $row [expr {-$::lift}]] [expr {$xc + 26}] [at $row $far_v]
        } else {
            if {$joined} {
                rect m1 [lindex $before 0] [at $row [expr {$far_v - 30}]] $xc [at $row [expr {$far_v + 30}]]
            }
            set local [expr {[dict get $terminals $far] == 2 && ($joined || $far in $next_nets)}]
            if {!$local} {
                rect m1 $xc [at $row [expr {$far_v - 30}]] [expr {$side + 36}] [at $row [expr {$far_v + 30}]]
                via1 $side [at $row $far_v] h v
                stub $far $side [at $row $far_v]
            }
        }
        set before [list $xc $near $far]
        set height [expr {max($height, $vc + $reach + [u 0.3])}]
        set x [expr {$side + [u 1.0]}]
    }
    return [list $x $height]
}

# Long poly resistors laid across the row and stacked from its far edge, both ends chained
# like resistors above. Each end that leaves the stack gets a lane of its own beyond the ends.
proc resistor_stack {row x names} {
    global devices terminals
    set supply [expr {[dict get $::rows $row kind] eq "n" ? "vss" : "vdd"}]

    # Choose each resistor's left and right net, and which ends leave the stack
    set ends {}
    set before {}
    set index 0
    foreach name $names {
        set next [lindex $names [incr index]]
        set next_nets [expr {$next eq "" ? {} : [lrange [dict get $devices $next nets] 0 1]}]
        lassign [dict get $devices $name nets] left right
        lassign [concat $before {{} {}}] before_left before_right
        if {$left in [list $before_left $before_right] || $right in [list $before_left $before_right]} {
            if {$right eq $before_left || $left eq $before_right} {lassign [list $right $left] left right}
        } elseif {$left eq $supply} {
            lassign [list $right $left] left right
        }
        set item [list $name]
        foreach net [list $left $right] shared [list $before_left $before_right] {
            set joined [expr {$net eq $shared}]
            set local [expr {[dict get $terminals $net] == 2 && ($joined || $net in $next_nets)}]
            lappend item $net $joined [expr {!$local}]
        }
        lappend ends $item
        set before [list $left $right]
    }

    # Count the lanes and size the stack from its first resistor
    set left_lanes 0
    set right_lanes 0
    foreach item $ends {
        lassign $item name left left_joined left_out right right_joined right_out
        incr left_lanes $left_out
        incr right_lanes $right_out
    }
    set lane [u 0.8]
    set first [lindex $names 0]
    set model [dict get $devices $first model]
    set w [expr {[string range $model end-3 end-3] + [string range $model end-1 end] / 100.0}]
    set cell [generate $model w $w l [dict get $devices $first params l] guard 0]
    set layers [dict get $::cell_geometry $cell]
    set pads [lsort -integer -index 1 [lmap r [dict get $layers viali] {set r}]]
    set reach [expr {([lindex [lindex $pads end] 1] + [lindex [lindex $pads end] 3]) / 2}]
    set extent 0
    set length 0
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            set extent [expr {max($extent, abs([lindex $r 0]), abs([lindex $r 2]))}]
            set length [expr {max($length, abs([lindex $r 1]), abs([lindex $r 3]))}]
        }
    }
    set xc [expr {$x + [u 0.3] + $left_lanes * $lane + [u 0.4] + $length}]
    set pitch [expr {2 * $extent + [u 1.2]}]
    set left_x [expr {$xc - $reach}]
    set right_x [expr {$xc + $reach}]

    # Place and wire each resistor
    set v [expr {[u 0.6] + $extent}]
    set left_lane [expr {$xc - $length - [u 0.4]}]
    set right_lane [expr {$xc + $length + [u 0.4]}]
    set previous_v {}
    foreach item $ends {
        lassign $item name left left_joined left_out right right_joined right_out
        set model [dict get $devices $name model]
        set w [expr {[string range $model end-3 end-3] + [string range $model end-1 end] / 100.0}]
        set cell [generate $model w $w l [dict get $devices $name params l] guard 0]
        getcell $cell 90 child 0 0 parent $xc [at $row $v]
        foreach net [list $left $right] joined [list $left_joined $right_joined] out [list $left_out $right_out] \
                end [list $left_x $right_x] side {-1 1} {
            if {$joined} {
                rect m1 [expr {$end - 30}] [at $row $previous_v] [expr {$end + 30}] [at $row $v]
            }
            if {!$out} continue
            if {$side < 0} {
                set lane_x $left_lane
                set left_lane [expr {$left_lane - $lane}]
            } else {
                set lane_x $right_lane
                set right_lane [expr {$right_lane + $lane}]
            }
            rect m1 $end [at $row [expr {$v - 30}]] [expr {$lane_x - $side * 36}] [at $row [expr {$v + 30}]]
            via1 $lane_x [at $row $v] h v
            if {$net eq $supply} {
                rect m2 [expr {$lane_x - 26}] [at $row [expr {-$::lift}]] [expr {$lane_x + 26}] [at $row $v]
            } else {
                stub $net $lane_x [at $row $v]
            }
        }
        set previous_v $v
        set v [expr {$v + $pitch}]
    }
    return [list [expr {$right_lane + [u 0.3]}] [expr {$v - $pitch + $extent + [u 0.6]}]]
}

# MIM capacitors, both plates brought out on the channel side
proc capacitors {row x names} {
    global devices
    set height 0
    foreach name $names {
        set params [dict get $devices $name params]
        set w [dict get $params w]
        set l [dict get $params l]
        set cell [generate [dict get $devices $name model] w $w l $l]
        set layers [dict get $::cell_geometry $cell]
        set left [lindex [lsort -integer [lmap r [dict get $layers metal3] {lindex $r 0}]] 0]
        set right [lindex [lsort -integer [lmap r [dict get $layers metal4] {lindex $r 2}]] end]
        set half [u [expr {$l / 2.0 + 0.2}]]
        set xc [expr {$x - $left}]
        set vc [expr {[u 0.5] + $half}]
        place $row $cell $xc $vc
        lassign [dict get $devices $name nets] top bottom
        set edge [expr {$vc + $half}]

        # Bottom plate through an m3 tab, top plate through an m4 tab to a pad clear of the plate
        set bx [expr {$xc + $left + 80}]
        rect m3 [expr {$bx - 48}] [at $row $edge] [expr {$bx + 48}] [at $row [expr {$edge + 140}]]
        via2 $bx [at $row [expr {$edge + 100}]]
        stub $bottom $bx [at $row [expr {$edge + 100}]]
        set tx [expr {$bx + [u 1.6]}]
        rect m4 [expr {$tx - 40}] [at $row [expr {$edge - 100}]] [expr {$tx + 40}] [at $row [expr {$edge + 360}]]
        via3 $tx [at $row [expr {$edge + 320}]]
        rect m3 [expr {$tx - 48}] [at $row [expr {$edge + 278}]] [expr {$tx + 48}] [at $row [expr {$edge + 420}]]
        via2 $tx [at $row [expr {$edge + 380}]]
        stub $top $tx [at $row [expr {$edge + 380}]]
        set height [expr {max($height, $edge + 460)}]
        set x [expr {$xc + $right + [u 1.5]}]
    }
    return [list $x $height]
}

# Metal lead across the degeneration: interleaved m2 and m3 fingers, the inner net's from
# the channel side and the outer net's from the far side. It is wiring and not a device, so its capacitance is
# extracted with the loop's own wiring and does not follow the MIM corner.
proc metal_lead {row x nets fingers length} {
    lassign $nets near far
    set width 64
    set pitch 128
    set bus 80
    set v0 [u 0.6]
    set v1 [expr {$v0 + $bus + 64 + [u $length]}]
    set x0 [expr {$x + [u 0.8]}]
    set x1 [expr {$x0 + ($fingers - 1) * $pitch + $width}]

    # Draw the fingers and both buses on m2 and m3
    foreach layer {m2 m3} {
        rect $layer [expr {$x0 - [u 0.8]}] [at $row [expr {$v1 + $bus}]] $x1 [at $row $v1]
        rect $layer $x0 [at $row $v0] [expr {$x1 + [u 0.8]}] [at $row [expr {$v0 + $bus}]]
        for {set i 0} {$i < $fingers} {incr i} {
            set fx [expr {$x0 + $i * $pitch}]
            if {$i % 2 == 0} {
                rect $layer $fx [at $row [expr {$v0 + $bus + 64}]] [expr {$fx + $width}] [at $row $v1]
            } else {
                rect $layer $fx [at $row [expr {$v0 + $bus}]] [expr {$fx + $width}] [at $row [expr {$v1 - 64}]]
            }
        }
    }

    # Join the layers along each bus
    for {set fx [expr {$x0 + 40}]} {$fx < $x1} {incr fx [u 2.0]} {
        via2 $fx [at $row [expr {$v1 + $bus / 2}]]
        via2 $fx [at $row [expr {$v0 + $bus / 2}]]
    }
    stub $near [expr {$x0 - [u 0.6]}] [at $row [expr {$v1 + $bus / 2}]]
    stub $far [expr {$x1 + [u 0.6]}] [at $row [expr {$v0 + $bus / 2}]]
    return [list [expr {$x1 + [u 1.2]}] [expr {$v1 + $bus + [u 0.3]}]]
}

# Draw one row of groups from x = 0, each lifted by its entry in lifts
proc draw_row {row groups lifts} {
    global gap_group
    set x 0
    set tops {}
    set kind [dict get $::rows $row kind]
    foreach group $groups lift $lifts {
        lassign $group type names
        set ::lift $lift
        set start $x
        switch $type {
            seq {lassign [unit_sequence $row $kind $x $names 0] x top}
            ring {lassign [unit_sequence $row $kind $x $names 1] x top}
            dnw {lassign [deep_well $row $x $names] x top}
            res {lassign [resistors $row $x $names] x top}
            stack {lassign [resistor_stack $row $x $names] x top}
            mim {lassign [capacitors $row $x $names] x top}
            lead {lassign [metal_lead $row $x {*}$names] x top}
        }
        lappend tops $top
        if {$lift >= 0} {
            puts [format "gm_cell:   %-4s %6.1f to %6.1f um  %s" $type [expr {$start / 200.0}] [expr {$x / 200.0}] $names]
        }
        set x [expr {$x + $gap_group}]
    }
    set ::lift 0
    return [list [expr {$x - $gap_group}] $tops]
}

# Draw one row cell, far edge at y = 0, and keep its stubs. A trial in a scratch cell
# gives each group's height, so that every group can meet the channel edge.
proc row_cell {name row groups} {
    global out stubs wells
    set kept $wells
    cellname create ${name}_trial
    load ${name}_trial
    snap internal
    lassign [draw_row $row $groups [lmap group $groups {expr {-1}}]] width tops
    set wells $kept
    set height [tcl::mathfunc::max {*}$tops]
    set lifts [lmap top $tops {expr {$height - $top}}]

    cellname create $name
    load $name
    snap internal
    set stubs {}
    lassign [draw_row $row $groups $lifts] width tops
    save [file join $out cells $name]
    puts "gm_cell: $name [format %.1f [expr {$width / 200.0}]] um wide, [llength $stubs] stubs"
    return [list $width $height $stubs]
}

proc main {} {
    global half_bottom half_top shared_bottom shared_top rows out wells
    global track_table track_pitch track_width stub axis_gap shared_gap rail_width
    set rows [dict create bottom {sense 1 kind n} top {sense -1 kind p}]

    # Draw the half rows and the shared rows
    lassign [row_cell gm_cell_half_bottom bottom $half_bottom] half_bottom_width half_bottom_height half_bottom_stubs
    lassign [row_cell gm_cell_half_top top $half_top] half_top_width half_top_height half_top_stubs
    lassign [row_cell gm_cell_shared_bottom bottom $shared_bottom] shared_bottom_width shared_bottom_height shared_bottom_stubs
    lassign [row_cell gm_cell_shared_top top $shared_top] shared_top_width shared_top_height shared_top_stubs

    # Move the stubs to cell coordinates, the axis at x = 0 and the p side mirrored left
    set half [expr {$axis_gap / 2}]
    set half_width [expr {max($half_bottom_width, $half_top_width)}]
    set shared_x [expr {-$half - $half_width - $shared_gap - max($shared_bottom_width, $shared_top_width)}]
    set left [expr {$shared_x - [u 1.0]}]
    set right [expr {$half + $half_width + [u 1.0]}]
    foreach row {bottom top} {
        set placed_stubs($row) {}
        foreach item [set half_${row}_stubs] {
            lassign $item net x y
            lappend placed_stubs($row) [list $net [expr {-$half - $x}] $y]
            lappend placed_stubs($row) [list [twin_net $net] [expr {$half + $x}] $y]
        }
        foreach item [set shared_${row}_stubs] {
            lassign $item net x y
            lappend placed_stubs($row) [list $net [expr {$shared_x + $x}] $y]
        }
    }

    # Find each net's span in the channel
    set spans [dict create]
    foreach item [concat $placed_stubs(bottom) $placed_stubs(top)] {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # Lay the tracks out as the table gives them, supplies over the whole width
    set track_spans {}
    set index 0
    foreach line $track_table {
        foreach net $line {
            if {![dict exists $spans $net]} {error "track net $net has no stub"}
            if {$net in {vss vdd}} {
                set span [list $left $right]
            } else {
                set span [dict get $spans $net]
            }
            foreach other $track_spans {
                lassign $other other_net other_index a b
                if {$other_index == $index && [lindex $span 0] < $b + [u 1.2] && [lindex $span 1] > $a - [u 1.2]} {
                    error "nets $net and $other_net overlap on track $index"
                }
            }
            lappend track_spans [list $net $index {*}$span]
            if {$net ni {vss vdd}} {
                puts [format "gm_cell:   track %2d %-6s %7.1f to %7.1f um" $index $net {*}[lmap end $span {expr {$end / 200.0}}]]
            }
        }
        incr index
    }
    dict for {net span} $spans {
        if {[lsearch -exact -index 0 $track_spans $net] < 0} {error "net $net has no track"}
    }
    set tracks $index
    set bottom_top [expr {max($half_bottom_height, $shared_bottom_height)}]
    set track_base [expr {$bottom_top + [u 0.8]}]
    set band [expr {$track_base + $tracks * $track_pitch + [u 0.6]}]
    set channel_top [expr {$band + [u 1.8]}]
    set top_shift [expr {$channel_top + max($half_top_height, $shared_top_height)}]
    puts "gm_cell: [dict size $spans] nets on $tracks tracks"

    cellname create gm_cell
    load gm_cell
    snap internal
    getcell gm_cell_half_bottom h child 0 0 parent [expr {-$half}] 0
    getcell gm_cell_half_bottom child 0 0 parent $half 0
    getcell gm_cell_shared_bottom child 0 0 parent $shared_x 0
    getcell gm_cell_half_top h child 0 0 parent [expr {-$half}] $top_shift
    getcell gm_cell_half_top child 0 0 parent $half $top_shift
    getcell gm_cell_shared_top child 0 0 parent $shared_x $top_shift

    # Draw the supply rails along both far edges
    rect m2 $left [expr {-$rail_width + 41}] $right 41
    box values $left [expr {-$rail_width + 41}] [expr {$left + 200}] 41
    label vss c metal2
    rect m2 $left [expr {$top_shift - 41}] $right [expr {$top_shift + $rail_width - 41}]
    box values $left [expr {$top_shift - 41}] [expr {$left + 200}] [expr {$top_shift + $rail_width - 41}]
    label vdd c metal2

    # Draw the tracks with their labels
    set track_y [dict create]
    foreach item $track_spans {
        lassign $item net index a b
        set a [expr {min($a, ($a + $b) / 2 - 60)}]
        set b [expr {max($b, ($a + $b) / 2 + 60)}]
        set y [expr {$track_base + $index * $track_pitch + $track_width / 2}]
        dict lappend track_y $net $y
        rect m3 [expr {$a - 60}] [expr {$y - $track_width / 2}] [expr {$b + 60}] [expr {$y + $track_width / 2}]
        box values [expr {$a - 60}] [expr {$y - $track_width / 2}] [expr {$a + 40}] [expr {$y + $track_width / 2}]
        label $net c metal3
    }

    # Join the supply tracks at the channel's ends on m4
    foreach {net x} [list vss [expr {$left + 100}] vdd [expr {$right - 100}]] {
        set ys [lsort -integer [dict get $track_y $net]]
        if {[llength $ys] < 2} continue
        rect m4 [expr {$x - 33}] [lindex $ys 0] [expr {$x + 33}] [lindex $ys end]
        foreach y $ys {via3 $x $y}
    }

    # Bring the bottom stubs up on m2 to the lowest track of their net
    foreach item $placed_stubs(bottom) {
        lassign $item net x y
        set ty [lindex [lsort -integer [dict get $track_y $net]] 0]
        rect m2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $ty
        via2 $x $ty
    }

    # Stubs from above on m2, then m4 across the tracks to the highest track of their net.
    # Neighbours alternate between two landings.
    set landing 0
    foreach item [lsort -integer -index 1 $placed_stubs(top)] {
        lassign $item net x y
        set y [expr {$y + $top_shift}]
        set ty [lindex [lsort -integer [dict get $track_y $net]] end]
        set by [expr {$band + $landing * [u 1.0]}]
        set landing [expr {1 - $landing}]
        rect m2 [expr {$x - $stub / 2}] $by [expr {$x + $stub / 2}] $y
        via2 $x $by
        via3 $x $by
        rect m3 [expr {$x - 50}] [expr {$by - 50}] [expr {$x + 50}] [expr {$by + 50}]
        rect m4 [expr {$x - 33}] $ty [expr {$x + 33}] $by
        via3 $x $ty
    }

    # Write the follower wells' junctions, each side's net by its twin
    set handle [open [file join $out gm_cell_wells.spice] w]
    puts $handle "* p-well to deep n-well junctions of gm_cell, written by layout/gm_cell.tcl from the drawn wells"
    foreach net [lsort [dict keys $wells]] {
        foreach side [list $net [twin_net $net]] {
            lassign [dict get $wells $net] area perimeter
            puts $handle [format "xwell_%s %s vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=%.3f perim=%.3f" $side $side $area $perimeter]
            puts [format "gm_cell: well %s %.2f um2, %.2f um" $side $area $perimeter]
        }
    }
    close $handle

    select top cell
    set width [expr {($right - $left) / 200.0}]
    puts "gm_cell: [format %.1f $width] x [format %.1f [expr {($top_shift) / 200.0}]] um"
    gds write [file join $out gm_cell.gds]
    puts "gm_cell: wrote build/layout/gm_cell.gds"
}

# Stop with an error status, so that make sees a failed drawing
if {[catch main]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
