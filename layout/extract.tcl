# Delay array extraction

# Convert a SPICE value with a scale suffix
proc value {text} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        error "unreadable value $text"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Read a netlist, with continuation lines joined
proc cards {file} {
    set channel [open $file]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line]} {
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    close $channel
    return $result
}

# Leave with an error status on any failure, because Magic itself exits cleanly after a script error
crashbackups stop
if {[catch {
    # Read the drawn array flat
    # Cells are flattened as they are read, because the nwell lies in the top cell and
    # the p devices in the halves, and a hierarchical read loses every p device.
    drc off
    gds flatten 100000000
    gds read ../layout/delay_array.gds
    if {[cellname list exists delay_array] eq 0} {error "no delay_array cell in ../layout/delay_array.gds"}
    load delay_array
    select top cell

    # Extract every finger and all wiring capacitance, no resistance
    puts "delay_array: extracting"
    extract do local
    extract do capacitance
    extract do coupling
    extract do aliases
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice merge none
    ext2spice -o fingers.spice

    # Merge the fingers of each device
    # Magic's own merge writes the first finger's junction areas times M, which is up to
    # 70 % off on some nodes, so fingers are merged here with their areas summed.
    # A merged device is written as one finger with m, which simulates exactly as the
    # fingers did. Dummies with every terminal on one net are dropped.
    set devices [dict create]
    set others {}
    set wires {}
    set fingers 0
    set dummies 0
    set capacitors 0
    set zero 0
    set total 0.0
    foreach card [cards fingers.spice] {
        set words [regexp -all -inline {\S+} $card]
        set kind [string index [lindex $words 0] 0]
        if {$kind eq "X" && [string match sg13_lv_* [lindex $words 5]]} {
            lassign $words name drain gate source bulk model
            set size [dict create]
            foreach item [lrange $words 6 end] {
                lassign [split $item =] key number
                dict set size [string tolower $key] [value $number]
            }
            incr fingers
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                incr dummies
                continue
            }
            set key [list $model $gate $bulk [dict get $size l] [dict get $size w] [lsort [list $drain $source]]]
            set sums [list [dict get $size ad] [dict get $size as] [dict get $size pd] [dict get $size ps]]
            # Orient every finger by the sorted pair of its drain and source nets
            lassign [lindex $key end] first second
            if {$drain ne $first} {
                set sums [list [lindex $sums 1] [lindex $sums 0] [lindex $sums 3] [lindex $sums 2]]
            }
            if {![dict exists $devices $key]} {
                dict set devices $key [list $first $second 1 {*}$sums]
                continue
            }
            lassign [dict get $devices $key] first second count ad as pd ps
            dict set devices $key [list $first $second [incr count] \
                [expr {$ad + [lindex $sums 0]}] [expr {$as + [lindex $sums 1]}] \
                [expr {$pd + [lindex $sums 2]}] [expr {$ps + [lindex $sums 3]}]]
        } elseif {$kind eq "C"} {
            set farads [value [lindex $words 3]]
            if {$farads == 0} {
                incr zero
                continue
            }
            incr capacitors
            set total [expr {$total + $farads}]
            lappend wires [list {*}[lsort [lrange $words 1 2]] {*}[lrange $words 3 end]]
        } elseif {$kind eq "X"} {
            lappend others [lrange $words 1 end]
        } elseif {[string match .subckt* $card]} {
            set header $card
        } elseif {$card ne "" && ![string match .ends* $card] && ![string match "\\**" $card]} {
            error "unexpected card in fingers.spice: $card"
        }
    }
    if {![info exists header] || [dict size $devices] == 0 || $capacitors == 0} {
        error "fingers.spice holds no subcircuit, devices or capacitors"
    }

    # Write the merged netlist
    set channel [open delay_array.spice w]
    puts $channel "* delay_array, extracted by Magic from build/layout/delay_array.gds and merged by layout/extract.tcl"
    puts $channel $header
    # Write in sorted order and number afresh, because Magic's order changes between builds
    set index 0
    foreach key [lsort [dict keys $devices]] {
        set sums [dict get $devices $key]
        lassign $key model gate bulk length width
        lassign $sums drain source count ad as pd ps
        puts $channel [format "XM%d %s %s %s %s %s w=%.6gu l=%.6gu ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu m=%d pre_layout=0" \
            [incr index] $drain $gate $source $bulk $model [expr {$width * 1e6}] [expr {$length * 1e6}] \
            [expr {$ad / $count * 1e12}] [expr {$as / $count * 1e12}] \
            [expr {$pd / $count * 1e6}] [expr {$ps / $count * 1e6}] $count]
    }
    set index 0
    foreach card [lsort $others] {puts $channel "XP[incr index] [join $card]"}
    set index 0
    foreach card [lsort $wires] {puts $channel "C[incr index] [join $card]"}
    puts $channel ".ends"
    close $channel
    puts "delay_array: $fingers fingers, $dummies of them shorted dummies, merged into [dict size $devices] devices"
    puts "delay_array: $capacitors capacitors of [format %.2f [expr {$total * 1e15}]] fF kept, $zero of zero value dropped"
    puts "delay_array: written to [file normalize delay_array.spice]"
} problem]} {
    puts stderr "delay_array: $problem"
    exit 1
}
quit -noprompt
