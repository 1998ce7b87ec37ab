# comparator layout

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root spice comparator.spice]
set out [file join $root build layout]
file mkdir [file join $out cells]
addpath [file join $out cells]

# Every size comes from the schematic. Only the arrangement below is set here.
#   seq      units in one row, side by side, on one tap strip
#   mim      MIM capacitors
#   at       the next group starts at this x (um), to line the rows up
# A device that appears k times is drawn as k units of nf/k fingers each.
# dummy:NAME is a unit shaped like NAME's, with every terminal on the row's supply.
# Devices below L = 0.26 um get one finger a unit, because the generator puts
# the gate contacts of a multi-finger device on alternate ends there.
# lvt devices sit in groups of their own, to keep the lvtn implant clear of the others.
set bottom_row {
    {seq {xsi1n xsg1n xsg2n xd1n xd2n xd3n xd4n xd5n xd6n xf1n xf2n xf2an xf2bn xf2cn xf2dn xf3n xf4n}}
    {seq {xc1n xc2n xsi3n xsi3n}}
    {seq {xt1n xt2n xtoin xto2n xto1n}}
    {seq {xrf1n xrf2n xrfin xin1n xin2n xinin}}
    {at 140}
    {mim {xcsn2 xcsp2}}
    {seq {dummy:xbrpn xbrpn xbipn xbipn xbinn xbinn xbrnn dummy:xbrnn}}
    {seq {xbd xpt}}
    {seq {dummy:xpa1 xpa1 xpa2 xpa2 xpa1 dummy:xpa1}}
    {seq {dummy:xtpp xtpp xtpn dummy:xtpn}}
    {seq {xtail xtail xtail xtail}}
    {seq {dummy:xinp xinp xinn xinn xinp dummy:xinp}}
    {seq {dummy:xlnx xlnx xlny xlny xlnx dummy:xlnx}}
    {seq {xbxn xbyn xsrn1 xsrn2 xsrn4 xsrn3}}
    {mim {xcb}}
}
set top_row {
    {seq {xsi1p xsg1p xsg2p xd1p xd2p xd3p xd4p xd5p xd6p xf1p xf2p xf2ap xf2bp xf2cp xf2dp xf3p xf4p}}
    {seq {xc1p xc2p xsi3p xsi3p}}
    {seq {xt1p xt2p xtoip xto2p xto1p}}
    {seq {xrf1p xrf2p xrfip xin1p xin1p xin2p xin2p xinip xinip}}
    {at 140}
    {mim {xcsp1 xcsn1}}
    {seq {xbrpp xbrpp xbipp xbipp xbipp xbipp xbinp xbinp xbinp xbinp xbrnp xbrnp}}
    {seq {xbs}}
    {seq {dummy:xpl1 xpl1 xpl2 xpl2 xpl1 dummy:xpl1 xpc1 xpc2}}
    {seq {dummy:xtqp xtqp xtqn dummy:xtqn}}
    {seq {xrsx xrsp xrst xrsq xrsy}}
    {seq {dummy:xlpx xlpx xlpy xlpy xlpx dummy:xlpx}}
    {seq {xbxp xbyp xsrp1 xsrp2 xsrp4 xsrp3}}
}

# Channel tracks by hand, from the bottom row up, nets on one track left to right.
# The sampling nets and the nets that follow them lie mirrored between the two supply
# tracks, so each side sees the same neighbours. The logic nets are packed above.
set hand_tracks {
    {vss}
    {bp o1 xs}
    {inp x sp}
    {gp p outp}
    {gn q outn}
    {inn y sn}
    {bn o2 ys}
    {vdd}
    {refp refn}
    {pt tail}
}

# Grid, wires and device units shared with the gm_cell
source [file join $root layout devices.tcl]
set devices [read_schematic $schematic comparator]
puts "comparator: [dict size $devices] devices read from spice/comparator.spice"
check_rows comparator $devices [concat $bottom_row $top_row]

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
        # Hang the plate past the row's far edge, so the transistor stubs stay short.
        set vc [expr {[u 2.0] - $half}]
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

# Draw one row of groups
proc draw_row {row groups} {
    global gap_group
    set x 0
    set height 0
    foreach group $groups {
        lassign $group kind names
        switch $kind {
            seq {lassign [unit_sequence $row [dict get $::rows $row kind] $x $names] x top}
            mim {lassign [capacitors $row $x $names] x top}
            at {
                if {$x > [u $names]} {error "$row row passes $names um"}
                set x [u $names]
                continue
            }
        }
        set height [expr {max($height, $top)}]
        set x [expr {$x + $gap_group}]
    }
    return [list $x $height]
}

proc main {} {
    global bottom_row top_row hand_tracks rows stubs out track_base track_of track_pitch track_width stub
    # Draw each row in a cell of its own, far edge at y = 0
    set rows [dict create bottom {sense 1 kind n} top {sense -1 kind p}]
    set row_stubs [dict create]
    set row_height [dict create]
    set width 0
    foreach {row groups} [list bottom $bottom_row top $top_row] {
        cellname create comparator_$row
        load comparator_$row
        snap internal
        set stubs {}
        lassign [draw_row $row $groups] row_width height
        dict set row_stubs $row $stubs
        dict set row_height $row $height
        set width [expr {max($width, $row_width)}]
        save [file join $out cells comparator_$row]
        puts "comparator: $row row [format %.1f [expr {$row_width / 200.0}]] um wide, [llength $stubs] stubs"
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
    set track_end {}
    set track_of [dict create]
    foreach nets $hand_tracks {
        set end -1e9
        foreach net $nets {
            if {![dict exists $spans $net]} {error "track net $net has no stub"}
            lassign [dict get $spans $net] a b
            if {$end + [u 1.2] >= $a} {error "track net $net overlaps the net before it"}
            set end $b
            dict set track_of $net [llength $track_end]
        }
        lappend track_end 1e9
    }

    # Pack the other nets, leftmost first
    set order [lsort -integer -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    foreach item $order {
        set net [lindex $item 0]
        if {[dict exists $track_of $net]} continue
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
    puts "comparator: [dict size $spans] nets on $tracks tracks"

    cellname create comparator
    load comparator
    snap internal
    getcell comparator_bottom child 0 0 parent 0 0
    getcell comparator_top child 0 0 parent 0 $top_shift

    # Tracks with their labels
    proc track_y {net} {
        return [expr {$::track_base + [dict get $::track_of $net] * $::track_pitch + $::track_width / 2}]
    }
    dict for {net span} $spans {
        lassign $span a b
        set b [expr {max($b, $a + [u 0.6])}]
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

    select top cell
    puts "comparator: rows and channel [format %.1f [expr {$width / 200.0}]] x [format %.1f [expr {($top_shift) / 200.0}]] um, MIMs past both rows"
    gds write [file join $out comparator.gds]
    puts "comparator: wrote build/layout/comparator.gds"
}

# Stop with an error status, so that make sees a failed drawing
if {[catch main]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
