# Delay array layout

# Device sizes of the schematic: W and L in um, fingers (for C2 the plate's W and L)
set sizes {
    MP1   5     0.18  2
    MN1   2.5   0.18  1
    MP2   20    0.18  10
    MN2   5     0.18  2
    MTP   3.96  0.7   4
    MSP   5.4   0.13  4
    MT1   0.88  0.7   1
    MS1   1.2   0.13  1
    MT2   1.76  0.7   2
    MS2   2.4   0.13  2
    MT4   3.52  0.7   4
    MS4   4.8   0.13  4
    MT8   7.04  0.7   8
    MS8   9.6   0.13  8
    MT16  14.08 0.7   16
    MS16  19.2  0.13  16
    C2    30    30    1
    MP3   10    0.35  5
    MN3   6     0.65  2
    MP4   4     0.18  2
    MN4   2     0.18  1
    MP5   9     0.13  4
    MN5   4.5   0.13  2
    MP6   24    0.13  12
    MN6   12    0.13  6
    MPB0  0.5   0.13  1
    MNB0  0.5   0.13  1
    MPB1  0.5   0.13  1
    MNB1  0.5   0.13  1
    MPB2  0.5   0.13  1
    MNB2  0.5   0.13  1
    MPB3  0.5   0.13  1
    MNB3  0.5   0.13  1
    MPB4  0.5   0.13  1
    MNB4  0.5   0.13  1
}

# Devices of each half, bottom row first: name, drain, gate, source
# The timing half holds everything up to drive1, so the join between the halves is
# drive1, a node driven by the first buffer stage rather than the slow delay node.
set stacks {
    {timing nmos} {MN3 drive1 delayed vss  MN2 delayed ph_n vss  MN1 ph_n ph vss}
    {timing pmos} {MP3 drive1 delayed vdd  MP2 delayed ph_n bank  MP1 ph_n ph vdd
                   MS16 bank s4_n leg16  MT16 leg16 vdac vdd  MS8 bank s3_n leg8  MT8 leg8 vdac vdd
                   MS4 bank s2_n leg4  MT4 leg4 vdac vdd  MSP bank vss legp  MTP legp vdac vdd
                   MS2 bank s1_n leg2  MT2 leg2 vdac vdd  MS1 bank s0_n leg1  MT1 leg1 vdac vdd}
    {driver nmos} {MN4 drive2 drive1 vss  MN5 drive3 drive2 vss  MN6 lo drive3 vss}
    {driver pmos} {MP4 drive2 drive1 vdd  MP5 drive3 drive2 vdd  MP6 lo drive3 vdd}
    {bits nmos} {MNB0 s0_n s0 vss  MNB1 s1_n s1 vss  MNB2 s2_n s2 vss  MNB3 s3_n s3 vss  MNB4 s4_n s4 vss}
    {bits pmos} {MPB0 s0_n s0 vdd  MPB1 s1_n s1 vdd  MPB2 s2_n s2 vdd  MPB3 s3_n s3 vdd  MPB4 s4_n s4 vdd}
}

# Tracks along the array, bottom first
# Below the halves each join runs between two supply shields of its own, so every unit
# sees the same neighbours. The trim nets run above the halves, away from every
# switching wire, and the wide vdd on top carries the caps.
set joins {vss J0 vdd J1 vss J2 vdd J3 vss J4 vdd J5 vss J6 vdd J7 vss}
set trims {vdac s0_n s1_n s2_n s3_n s4_n}
set pins {ph lo s0 s1 s2 s3 s4}

# Unit of each array position: the mirrored order
set order {0 1 2 3 4 5 6 7 7 6 5 4 3 2 1 0}

# Pitches in um: columns, tracks, rows between taps, widest device row
set colpitch 0.42
set joinpitch 1.0
set trimpitch 0.45
set margin 0.3
set tappitch 0.8
set tapgap 10.0
set rowlimit 7.0

# Snap to the 5 nm grid and paint
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Look up one size column
proc size {name field} {
    global sizes
    set index [lsearch -exact $sizes $name]
    if {$index < 0} {error "no size for $name"}
    return [lindex $sizes [expr {$index + [lsearch {w l ng} $field] + 1}]]
}

# Width of one finger, which must hold a contact row
proc finger {name} {
    set width [snap [expr {double([size $name w]) / [size $name ng]}]]
    if {$width < 0.3} {error "$name has fingers of $width um, too narrow for a contact row"}
    return $width
}

# Split a device into rows no wider than rowlimit
proc chunks {name} {
    set fingers [size $name ng]
    set most [expr {max(1, int(floor(($::rowlimit - 0.3) / ([size $name l] + 0.38))))}]
    set count [expr {int(ceil(double($fingers) / $most))}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$fingers / $count + ($i < $fingers % $count ? 1 : 0)}]
    }
    return $result
}

# Rows of one block of a half, bottom first, with tap strips at both ends and every tapgap um
proc rows {type kind dummy} {
    set result {}
    set since 0
    foreach {name drain gate source} [dict get $::stacks "$type $kind"] {
        if {$dummy} {
            set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
            lassign [list $supply $supply $supply] drain gate source
        }
        foreach nf [chunks $name] {
            set height [expr {[finger $name] + 1.46}]
            if {$since + $height > $::tapgap} {
                lappend result tap
                set since 0
            }
            lappend result [list $name $nf $drain $gate $source $height]
            set since [expr {$since + $height}]
        }
    }
    return [linsert [lappend result tap] 0 tap]
}

proc blockheight {rows} {
    set height 0
    foreach row $rows {
        set height [expr {$height + ($row eq "tap" ? $::tappitch : [lindex $row end])}]
    }
    return $height
}

# Bars of every row of a half: net, y, x1, x2, and the row each comes from
# A device row has its source bar at its foot, its gate bar above the diffusion
# and its drain bar on top. A tap strip has one bar.
proc bars {type dummy} {
    global margin pstart nstart tappitch
    set result {}
    foreach kind {nmos pmos} y [list $nstart $pstart] {
        set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        foreach row [rows $type $kind $dummy] {
            if {$row eq "tap"} {
                lappend result [list $supply $y $margin [expr {$::width - $margin}] [list tap $kind $y]]
                set y [expr {$y + $tappitch}]
                continue
            }
            lassign $row name nf drain gate source height
            set top [expr {$y + 0.41 + [finger $name]}]
            set x2 [expr {$margin + $nf * ([size $name l] + 0.38) + 0.3}]
            set device [list device $kind $name $nf $y]
            lappend result [list $source $y $margin $x2 $device] \
                           [list $gate [expr {$top + 0.17}] $margin $x2 $device] \
                           [list $drain [expr {$top + 0.58}] $margin $x2 $device]
            set y [expr {$y + $height}]
        }
    }
    return $result
}

# Draw one row of fingers
# Sources are the even contact columns and drains the odd ones. The gate is
# contacted above each source, where no drain metal passes.
proc device {kind name nf y0} {
    set x0 $::margin
    set l [size $name l]
    set pitch [expr {$l + 0.38}]
    set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
    set bottom [expr {$y0 + 0.41}]
    set top [expr {$bottom + [finger $name]}]
    set right [expr {$x0 + $nf * $pitch + 0.3}]

    rect $diff $x0 $bottom $right $top
    rect poly $x0 [expr {$top + 0.07}] $right [expr {$top + 0.42}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x0 + 0.07 + $j * $pitch}]
        rect $contact $cx [expr {$bottom + 0.07}] [expr {$cx + 0.16}] [expr {$top - 0.07}]
        if {$j < $nf} {
            set gx [expr {$cx + 0.27}]
            rect poly $gx [expr {$bottom - 0.18}] [expr {$gx + $l}] [expr {$top + 0.07}]
        }
        if {$j % 2 == 0} {
            rect m1 $cx $y0 [expr {$cx + 0.16}] [expr {$top - 0.02}]
            rect m1 [expr {$cx - 0.025}] [expr {$y0 - 0.045}] [expr {$cx + 0.185}] [expr {$y0 + 0.245}]
            rect v1 [expr {$cx - 0.02}] $y0 [expr {$cx + 0.18}] [expr {$y0 + 0.2}]
            rect pc $cx [expr {$top + 0.19}] [expr {$cx + 0.16}] [expr {$top + 0.35}]
            rect m1 [expr {$cx - 0.13}] [expr {$top + 0.16}] [expr {$cx + 0.29}] [expr {$top + 0.38}]
            rect v1 [expr {$cx - 0.02}] [expr {$top + 0.17}] [expr {$cx + 0.18}] [expr {$top + 0.37}]
        } else {
            rect m1 $cx [expr {$bottom + 0.02}] [expr {$cx + 0.16}] [expr {$top + 0.78}]
            rect m1 [expr {$cx - 0.025}] [expr {$top + 0.535}] [expr {$cx + 0.185}] [expr {$top + 0.825}]
            rect v1 [expr {$cx - 0.02}] [expr {$top + 0.58}] [expr {$cx + 0.18}] [expr {$top + 0.78}]
        }
    }
}

# Draw a tap strip across the half
proc tap {kind y0} {
    set diff [expr {$kind eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "pmos" ? "nsc" : "psc"}]
    set x1 $::margin
    set x2 [expr {$::width - $::margin}]
    rect $diff $x1 [expr {$y0 - 0.05}] $x2 [expr {$y0 + 0.25}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y0 + 0.02}] [expr {$x2 - 0.07}] [expr {$y0 + 0.18}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y0 - 0.045}] [expr {$x2 - 0.02}] [expr {$y0 + 0.245}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.0}]} {
        rect v1 $x $y0 [expr {$x + 0.2}] [expr {$y0 + 0.2}]
    }
}

# Vertical reach of each net's column: its bars, and its pin at the bottom edge or its tracks
# Every join column runs down to the first join track, so all joins have the same length.
proc spans {type} {
    global pins joinat trimat top
    set reach [dict create]
    foreach bar [bars $type 0] {dict lappend reach [lindex $bar 0] [lindex $bar 1]}
    dict for {net ys} $reach {
        if {$net in $pins} {lappend ys 0}
        if {$net in {drive1 vss vdd}} {lappend ys [lindex $joinat 0 1]}
        if {$net eq "vdd"} {lappend ys [expr {$top - 0.2}]}
        foreach track [lsearch -all -inline -index 0 $trimat $net] {lappend ys [lindex $track 1]}
        dict set reach $net [list [expr {max(0, [tcl::mathfunc::min {*}$ys] - 0.05)}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]]
    }
    return $reach
}

# Pack the columns of a half: vss on the left edge, vdd on the right, and every other
# net, lowest first, in the first slot that is free over its whole reach
proc pack {reach} {
    set order {}
    dict for {net span} $reach {
        if {$net ni {vss vdd}} {lappend order [list $net {*}$span]}
    }
    set slots [dict create vss 0]
    set taken {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net y1 y2
        set slot 1
        while {[clash $taken $slot $y1 $y2]} {incr slot}
        dict set slots $net $slot
        lappend taken [list $slot $y1 $y2]
    }
    dict set slots vdd [expr {[tcl::mathfunc::max {*}[dict values $slots]] + 1}]
    return $slots
}

proc clash {taken slot y1 y2} {
    foreach used $taken {
        lassign $used other low high
        if {$other == $slot && $y1 < $high + 0.3 && $y2 > $low - 0.3} {return 1}
    }
    return 0
}

# Spread the slots of a half evenly over its width, to keep the columns apart
proc column {type net} {
    set slots [dict get $::slots $type]
    set pitch [expr {($::width - 2 * $::margin - 0.2) / [dict get $slots vdd]}]
    return [snap [expr {$::margin + [dict get $slots $net] * $pitch}]]
}

# Draw one half: rows, bars out to their columns, and the columns
proc half {cell type dummy} {
    load $cell
    set bars [bars $type $dummy]
    foreach row [lsort -unique [lmap bar $bars {lindex $bar 4}]] {
        [lindex $row 0] {*}[lrange $row 1 end]
    }
    foreach bar $bars {
        lassign $bar net ybar x1 x2
        set xc [column $type $net]
        rect m2 [expr {min($x1, $xc - 0.05)}] $ybar [expr {max($x2, $xc + 0.25)}] [expr {$ybar + 0.2}]
        rect v2 $xc $ybar [expr {$xc + 0.2}] [expr {$ybar + 0.2}]
    }
    dict for {net reach} [spans $type] {
        if {$dummy && $net ni {vss vdd}} continue
        set xc [column $type $net]
        rect m3 $xc [lindex $reach 0] [expr {$xc + 0.2}] [lindex $reach 1]
    }
    save $cell
}

# Label a port on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::portindex]
}

proc xof {position} {return [expr {($position + 2) * $::width}]}

# Build everything, and leave with an error status on any failure,
# because Magic itself exits cleanly after a script error
if {[catch {
    # Stack the join tracks, the n block, the p block and the trim tracks
    set joinat {}
    set y 1.0
    foreach net $joins {
        lappend joinat [list $net $y 0.2]
        set y [expr {$y + $joinpitch}]
    }
    set nstart [snap [expr {$y + 0.6}]]
    set nheight [snap [tcl::mathfunc::max {*}[lmap type {timing driver bits} {blockheight [rows $type nmos 0]}]]]
    set pstart [snap [expr {$nstart + $nheight + 1.2}]]
    set pheight [snap [tcl::mathfunc::max {*}[lmap type {timing driver bits} {blockheight [rows $type pmos 0]}]]]
    set trimat {}
    set y [snap [expr {$pstart + $pheight + 0.6}]]
    foreach net $trims {
        lappend trimat [list $net $y 0.2]
        set y [expr {$y + $trimpitch}]
    }
    set ystrap [snap [expr {$y + 0.6}]]
    set top [expr {$ystrap + 1.0}]

    # Size the halves: the widest column set or device row sets the pitch of all
    set width 0
    set slots [dict create]
    foreach type {timing driver bits} {
        dict set slots $type [pack [spans $type]]
        set width [expr {max($width, ([dict get $slots $type vdd] + 1) * $colpitch, $rowlimit)}]
    }
    set width [snap [expr {$width + 2 * $margin}]]
    set right [snap [expr {19 * $width}]]

    # Start from an empty folder, as load would read an old cell back
    file delete {*}[glob -nocomplain *.mag] delay_array.gds

    # Draw the cap first, as its generator changes the edit cell
    set capcell [magic::gencell_makecell sg13g2::cap_cmim w [size C2 w] l [size C2 l] doports 0]
    drc off

    puts "delay_array: drawing the halves"
    half timing timing 0
    half driver driver 0
    half timing_dummy timing 1
    half driver_dummy driver 1
    half bits bits 0

    puts "delay_array: placing and wiring the array"

    # Place the halves in the mirrored order, timing halves on even positions
    load delay_array
    set placed {}
    lappend placed [list bits bits -2] [list driver_dummy dummy_left -1]
    set seen {}
    foreach unit $order position [lsearch -all $order *] {
        set type [expr {($unit in $seen) == ($unit % 2 == 0) ? "driver" : "timing"}]
        lappend seen $unit
        lappend placed [list $type ${type}_$unit $position]
    }
    lappend placed [list timing_dummy dummy_right 16]
    foreach item $placed {
        lassign $item cell name position
        getcell $cell child 0 0 parent [snap [xof $position]] 0
        identify $name
    }

    # Well over the p block of every half
    rect nwell -0.5 [expr {$pstart - 0.6}] [expr {$right + 0.5}] [expr {$pstart + $pheight}]

    # Caps in two rows above the array, bottom plates on the vdd strap
    # Plates of the two rows are bridged on Metal5 and TopMetal1 across the gap.
    set capwidth [expr {[size C2 w] + 1.2}]
    set xpitch [expr {$capwidth + 1.0}]
    set ypitch [expr {$capwidth + 0.8}]
    set capleft [expr {$right / 2 - 2 * $xpitch + 0.5}]
    set capright [expr {$right / 2 + 2 * $xpitch - 0.5}]
    set ycap [expr {$top + $capwidth / 2}]
    for {set i 0} {$i < 8} {incr i} {
        set xcap [snap [expr {$capleft + ($i % 4) * $xpitch + $capwidth / 2}]]
        set ycell [snap [expr {$ycap + ($i / 4) * $ypitch}]]
        getcell $capcell child 0 0 parent $xcap $ycell
        identify cap_$i
        if {$i < 4} {
            rect m5 [expr {$xcap - 5}] [expr {$ycell + $capwidth / 2}] [expr {$xcap + 5}] [expr {$ycell + $ypitch - $capwidth / 2}]
            rect m6 [expr {$xcap - 2}] [expr {$ycell + 14}] [expr {$xcap + 2}] [expr {$ycell + $ypitch - 14}]
        } else {
            rect m6 [expr {$xcap - 2}] [expr {$ycell + 14}] [expr {$xcap + 2}] [expr {$ycell + $capwidth / 2 + 3}]
        }
    }
    rect m5 $capleft $ystrap $capright $top
    for {set x [expr {$capleft + 0.5}]} {$x < $capright - 0.5} {set x [expr {$x + 2}]} {
        rect v4 $x [expr {$ystrap + 0.4}] [expr {$x + 0.2}] [expr {$ystrap + 0.6}]
    }

    # Take vdac from the top plates down to its track beyond the array end
    set xrise [snap [expr {max($right, $capright) + 3}]]
    set ytm [expr {$ycap + $ypitch + $capwidth / 2 + 1}]
    rect m6 [expr {$capleft + 14}] $ytm [expr {$xrise + 1.5}] [expr {$ytm + 2}]
    set yisland [expr {$top + 5}]
    rect m6 [expr {$xrise - 0.5}] [expr {$yisland - 1}] [expr {$xrise + 1.5}] [expr {$ytm + 2}]
    rect m5 [expr {$xrise - 0.5}] [expr {$yisland - 1}] [expr {$xrise + 1.5}] [expr {$yisland + 1}]
    rect v5 [expr {$xrise - 0.1}] [expr {$yisland - 0.6}] [expr {$xrise + 1.1}] [expr {$yisland + 0.6}]
    rect v4 [expr {$xrise + 0.4}] [expr {$yisland - 0.1}] [expr {$xrise + 0.6}] [expr {$yisland + 0.1}]
    set vdac [lindex $trimat 0]
    rect m4 $xrise [lindex $vdac 1] [expr {$xrise + 1.0}] [expr {$yisland + 0.5}]

    # Tracks along the array
    set tracks [concat $joinat $trimat [list [list vdd $ystrap 1.0]]]
    foreach track $tracks {
        lassign $track net y w
        if {[string match J* $net]} {
            set x1 [expr {[xof 0] + [column timing drive1] - 0.3}]
            set x2 [expr {[xof 15] + [column driver drive1] + 0.5}]
        } else {
            set x1 0.1
            set x2 [expr {$net eq "vdac" ? $xrise + 1.0 : $right - 0.1}]
        }
        rect m4 $x1 $y $x2 [expr {$y + $w}]
    }

    # Join each column to its tracks
    foreach item $placed {
        lassign $item cell name position
        set type [lindex [split $cell _] 0]
        set unit [lindex [split $name _] end]
        foreach net [dict keys [dict get $slots $type]] {
            if {[string match *dummy $cell] && $net ni {vss vdd}} continue
            set x [expr {[xof $position] + [column $type $net]}]
            set target [expr {$net eq "drive1" ? "J$unit" : $net}]
            foreach track [lsearch -all -inline -index 0 $tracks $target] {
                lassign $track net y w
                set yv [expr {$y + $w / 2 - 0.1}]
                rect v3 $x $yv [expr {$x + 0.2}] [expr {$yv + 0.2}]
            }
        }
    }

    # Ports in the schematic's order
    set portindex 0
    foreach prefix {ph lo} type {timing driver} {
        for {set unit 0} {$unit < 8} {incr unit} {
            set position [lindex [lsearch -index 1 -inline $placed ${type}_$unit] 2]
            set x [expr {[xof $position] + [column $type $prefix]}]
            pin $prefix$unit m3 $x 0 [expr {$x + 0.2}] 0.4
        }
    }
    pin vdac m4 $xrise [lindex $vdac 1] [expr {$xrise + 1.0}] [expr {[lindex $vdac 1] + 0.2}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set x [expr {[xof -2] + [column bits s$bit]}]
        pin s$bit m3 $x 0 [expr {$x + 0.2}] 0.4
    }
    pin vdd m4 0.1 $ystrap 1.1 $top
    set vss [lindex $joinat 0]
    pin vss m4 0.1 [lindex $vss 1] 1.1 [expr {[lindex $vss 1] + 0.2}]

    # Write the cells and the GDS
    foreach cell [list $capcell delay_array] {
        load $cell
        save $cell
    }
    gds write delay_array.gds
    puts "delay_array: [llength $placed] halves at [format %.2f $width] um, [format %.1f $top] um high, written to [pwd]"
} problem]} {
    puts stderr "delay_array: $problem"
    exit 1
}
quit -noprompt
