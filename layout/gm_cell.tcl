# gm_cell layout

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root spice gm_cell.spice]
set out [file join $root build layout]
file mkdir [file join $out cells]
addpath [file join $out cells]

# Every size comes from the schematic. Only the arrangement below is set here.
#   seq      units in one row, side by side
#   dnw      isolated p-wells in one deep n-well, each unit's body on its source
#   res      poly resistors side by side
#   mim      MIM capacitors
# A device that appears k times is drawn as k units of nf/k fingers each.
# dummy:NAME is a unit shaped like NAME's, with every terminal on the row's supply.
# xsup and xsun get one finger a unit, because below L = 0.26 um the generator
# puts the gate contacts of a multi-finger device on alternate ends.
set bottom_row {
    {seq {xscn xsbn xpdn xmb0 xmb1 xmb3 xmb6 xksn xtca xtcb xca1 xca2 xcb2 xcb1}}
    {seq {xcnp}}
    {seq {dummy:xm9p xm9p xm2p xm9p xm2p xm9p dummy:xm9p}}
    {seq {dummy:xpfp xpfp xpfn dummy:xpfn}}
    {seq {xsgp xsdp xlkp}}
    {res {xrgp xrdp1 xrdn1 xrdn2 xrdp2 xrgn xrcm}}
    {dnw {xm1p xm1n xm1n xm1p xlsp xlsn}}
    {seq {xlkn xsdn xsgn}}
    {seq {dummy:xm9n xm9n xm2n xm9n xm2n xm9n dummy:xm9n}}
    {seq {xcnn}}
}
set top_row {
    {seq {xmb2 xmb4 xmb5 xpdp xsbp xscp xscm xskk xcls xclf xksp}}
    {seq {xsup xsup xcpp xobp xoap xipp}}
    {mim {xcbp xclp xcln xcbn}}
    {seq {xipn xoan xobn xcpn xsun xsun}}
}

# Grid, wires and device units shared with the comparator
source [file join $root layout devices.tcl]
set devices [read_schematic $schematic gm_cell]
puts "gm_cell: [dict size $devices] devices read from spice/gm_cell.spice"
check_rows gm_cell $devices [concat $bottom_row $top_row]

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

# Poly resistors side by side, both ends brought toward the channel
proc resistors {row x names} {
    global devices
    set height 0
    foreach name $names {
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
        lassign [dict get $devices $name nets] near far
        set near_v [expr {$vc + ([lindex [lindex $pads end] 1] + $reach) / 2}]
        set far_v [expr {$vc + ([lindex [lindex $pads 0] 1] + [lindex [lindex $pads 0] 3]) / 2}]
        via1 $xc [at $row $near_v] v v
        stub $near $xc [at $row $near_v]
        set side [expr {$xc + $half_w + [u 0.45]}]
        rect m1 $xc [at $row [expr {$far_v - 30}]] [expr {$side + 36}] [at $row [expr {$far_v + 30}]]
        via1 $side [at $row $far_v] h v
        stub $far $side [at $row $far_v]
        set height [expr {max($height, $vc + $reach + [u 0.3])}]
        set x [expr {$side + [u 1.0]}]
    }
    return [list $x $height]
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
        lassign [dict get $layers metal3] plate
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
        # A plate under 2.4 um takes its top tab that much further in, so the tab stays on the plate
        set tx [expr {$bx + [u [expr {1.6 - (2.4 - min($l, 2.4))}]]}]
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

# Draw one row of groups
proc draw_row {row groups} {
    global gap_group
    set x 0
    set height 0
    foreach group $groups {
        lassign $group kind names
        switch $kind {
            seq {lassign [unit_sequence $row [dict get $::rows $row kind] $x $names] x top}
            dnw {lassign [deep_well $row $x $names] x top}
            res {lassign [resistors $row $x $names] x top}
            mim {lassign [capacitors $row $x $names] x top}
        }
        set height [expr {max($height, $top)}]
        set x [expr {$x + $gap_group}]
    }
    return [list $x $height]
}

proc main {} {
    global bottom_row top_row rows stubs out track_base track_of track_pitch track_width stub
    # Draw each row in a cell of its own, far edge at y = 0
    set rows [dict create bottom {sense 1 kind n} top {sense -1 kind p}]
    set row_stubs [dict create]
    set row_height [dict create]
    set width 0
    foreach {row groups} [list bottom $bottom_row top $top_row] {
        cellname create gm_cell_$row
        load gm_cell_$row
        snap internal
        set stubs {}
        lassign [draw_row $row $groups] row_width height
        dict set row_stubs $row $stubs
        dict set row_height $row $height
        set width [expr {max($width, $row_width)}]
        save [file join $out cells gm_cell_$row]
        puts "gm_cell: $row row [format %.1f [expr {$row_width / 200.0}]] um wide, [llength $stubs] stubs"
    }

    # Pack the nets onto channel tracks, leftmost first
    set bottom_top [dict get $row_height bottom]
    set spans [dict create]
    foreach {row shift} [list bottom 0 top 0] {
        foreach item [dict get $row_stubs $row] {
            lassign $item net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    set order [lsort -integer -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set track_end {}
    set track_of [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set chosen -1
        for {set i 0} {$i < [llength $track_end]} {incr i} {
            if {[lindex $track_end $i] + [u 1.2] < $a} {set chosen $i; break}
        }
        if {$chosen < 0} {
            set chosen [llength $track_end]
            lappend track_end 0
        }
        lset track_end $chosen $b
        dict set track_of $net $chosen
    }
    set tracks [llength $track_end]
    set track_base [expr {$bottom_top + [u 0.8]}]
    set band [expr {$track_base + $tracks * $track_pitch + [u 0.6]}]
    set channel_top [expr {$band + [u 1.8]}]
    set top_shift [expr {$channel_top + [dict get $row_height top]}]
    puts "gm_cell: [dict size $spans] nets on $tracks tracks"

    cellname create gm_cell
    load gm_cell
    snap internal
    getcell gm_cell_bottom child 0 0 parent 0 0
    getcell gm_cell_top child 0 0 parent 0 $top_shift

    # Tracks with their labels
    proc track_y {net} {
        return [expr {$::track_base + [dict get $::track_of $net] * $::track_pitch + $::track_width / 2}]
    }
    dict for {net span} $spans {
        lassign $span a b
        set y [track_y $net]
        rect m3 [expr {$a - 60}] [expr {$y - $track_width / 2}] [expr {$b + 60}] [expr {$y + $track_width / 2}]
        box values [expr {$a - 60}] [expr {$y - $track_width / 2}] [expr {$a + 40}] [expr {$y + $track_width / 2}]
        label $net c metal3
    }

    # Stubs from below on m2
    foreach item [dict get $row_stubs bottom] {
        lassign $item net x y
        set ty [track_y $net]
        rect m2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $ty
        via2 $x $ty
    }

    # Stubs from above on m2, then m4 across the tracks. Neighbours alternate between two landings.
    set landing 0
    foreach item [lsort -integer -index 1 [dict get $row_stubs top]] {
        lassign $item net x y
        set y [expr {$y + $top_shift}]
        set ty [track_y $net]
        set by [expr {$band + $landing * [u 1.0]}]
        set landing [expr {1 - $landing}]
        rect m2 [expr {$x - $stub / 2}] $by [expr {$x + $stub / 2}] $y
        via2 $x $by
        via3 $x $by
        rect m3 [expr {$x - 50}] [expr {$by - 50}] [expr {$x + 50}] [expr {$by + 50}]
        rect m4 [expr {$x - 33}] $ty [expr {$x + 33}] $by
        via3 $x $ty
    }

    # Write the follower and shifter wells' junctions
    set handle [open [file join $out gm_cell_wells.spice] w]
    puts $handle "* p-well to deep n-well junctions of gm_cell, written by layout/gm_cell.tcl from the drawn wells"
    foreach net [lsort [dict keys $::wells]] {
        lassign [dict get $::wells $net] area perimeter
        puts $handle [format "xwell_%s %s vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=%.3f perim=%.3f" $net $net $area $perimeter]
        puts [format "gm_cell: well %s %.2f um2, %.2f um" $net $area $perimeter]
    }
    close $handle

    select top cell
    puts "gm_cell: [format %.1f [expr {$width / 200.0}]] x [format %.1f [expr {($top_shift) / 200.0}]] um"
    gds write [file join $out gm_cell.gds]
    puts "gm_cell: wrote build/layout/gm_cell.gds"
}

# Stop with an error status, so that make sees a failed drawing
if {[catch main]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
