# Tauquad mixers core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root cells tauquad_mixers.spice]
set unit 0.005

# Grid and painting helpers
proc snap {value} {
    return [format %.3f [expr {round($value / $::unit) * $::unit}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Cut of 0.2 um with 0.03 um and 0.05 um of metal on either side
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

# Read sizes from the schematic
set handle [open $schematic]
set text [read $handle]
close $handle
foreach line [split $text "\n"] {
    if {[string match ".param*" $line]} {
        foreach {all name value} [regexp -all -inline {(\w+)=([0-9.]+)u} $line] {
            set size($name) $value
        }
    }
    if {[regexp {^(XDRIVER_[NP][12]|XCASCODE_[PN]) } $line -> instance]} {
        regexp {w=([0-9.]+)u} $line -> width
        regexp {l=([0-9.]+)u} $line -> length
        set fingers 1
        regexp {ng=([0-9]+)} $line -> fingers
        set size($instance) [list [expr {$width / $fingers}] $length $fingers]
    }
}
foreach name {source_width source_length switch_width switch_length input_width input_length} {
    puts "schematic size $name = $size($name) um"
}
foreach name {XDRIVER_N1 XDRIVER_P1 XCASCODE_P XCASCODE_N} {
    puts "schematic size $name = $size($name)"
}

# Generate each device once and read its terminals
cellname create device_scratch
load device_scratch
set generated 0

proc device {type width length fingers} {
    global geometry
    set key "$type $width $length $fingers"
    if {[info exists geometry($key)]} {
        return $key
    }
    load device_scratch
    box 0 0 0 0
    set instance dev[incr ::generated]
    magic::gencell sg13g2::$type $instance w $width l $length nf $fingers \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set definition [instance list celldef $instance]
    load $definition
    save $definition
    load device_scratch

    # Parse contacts and outline
    set handle [open $definition.mag]
    set layer ""
    set strips {}
    set left 1e9
    set right -1e9
    set bottom 1e9
    set top -1e9
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        if {$layer eq "checkpaint" || $layer eq "nwell"} {
            continue
        }
        set x1 [expr {$x1 * $::unit}]
        set y1 [expr {$y1 * $::unit}]
        set x2 [expr {$x2 * $::unit}]
        set y2 [expr {$y2 * $::unit}]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        if {$layer eq "ndiffc" || $layer eq "pdiffc"} {
            lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    close $handle
    set strips [lsort -real -index 0 $strips]
    set contact_top [lindex $strips 0 2]
    set gate_bottom [expr {$contact_top + 0.21}]
    set top [expr {max($top, $gate_bottom + 0.3)}]
    set geometry($key) [dict create cell $definition strips $strips \
        left [expr {$left - 0.05}] right [expr {$right + 0.05}] \
        bottom $bottom top $top gate_bottom $gate_bottom]
    puts "device $key is $definition, [llength $strips] strips"
    return $key
}

# Slice sizes
proc source_half {weight} {
    return [device sg13_lv_nmos $::size(source_width) $::size(source_length) [expr {max($weight / 2, 1)}]]
}
proc switch_device {weight} {
    return [device sg13_lv_nmos $::size(switch_width) $::size(switch_length) $weight]
}
proc input_device {weight} {
    return [device sg13_lv_nmos $::size(input_width) $::size(input_length) $weight]
}
proc sized {type instance} {
    return [device $type {*}$::size($instance)]
}

# Source array order
# Even columns carry I and odd columns Q. The first source row holds one half
# of every slice, and the second row holds the other half in the mirrored
# column, so each slice is point-symmetric about the array's centre.
set order {I3 Q3 I4 Q4 I5 Q5 I6 Q6 I7 Q7 I8 Q8 I9 Q9 I10
           Q2 I1 Q0 I0 Q1 I2
           Q10 I11 Q11 I12 Q12 I13 Q13 I14 Q14 I15 Q15 I16 Q16 I17 Q17}
set slices [llength $order]
proc weight {slice} {
    set bit [string range $slice 1 end]
    if {$bit < 3} {
        return [expr {1 << $bit}]
    }
    return 8
}

# Bands from top to bottom
# Gates and sources leave each device upwards and drains downwards, each to
# the track of its net. A name in upper case with a star is a track across
# the whole core, any other name a track inside one column. The input drains
# land straight on the array buses and the input buses sit next to the input
# rows, because every micron of those nets loads the summing node and the
# triangles. The input buses lie between the plus and the minus rows, so each
# input's trunk runs from its plus row to its minus row across one band and
# all the buses, and the four trunks have one length. Each input bus lies
# between one VDD and one VSS bus, and VSS buses close the group, so no input
# bus runs beside an array bus or a tail track.
set bands {
    dummy_top    {VSS*}               {VSS*}
    source_top   {VSS* VBU*}          {STEER_B VSS*}
    channel      {}                   {}
    source_bottom {VSS* VBU*}         {STEER VSS*}
    dummy_bottom {VSS*}               {VSS*}
    switches     {STEER SEG_DRIVE SEG_BAR} {TAIL_PLUS TAIL_MINUS}
    input_plus_p {TAIL_PLUS IN_P}     {ARRAY_N*}
    input_plus_n {TAIL_PLUS IN_N}     {ARRAY_P*}
    buses        {VSS* IN_I_P* VDD* IN_I_N* VSS* IN_Q_P* VDD* IN_Q_N* VSS*} {}
    input_minus_p {TAIL_MINUS IN_P}   {ARRAY_P*}
    input_minus_n {TAIL_MINUS IN_N}   {ARRAY_N*}
    driver_n     {VSS* SEG SEG_BAR}   {SEG_BAR SEG_DRIVE}
    driver_p     {VDD* SEG SEG_BAR}   {SEG_BAR SEG_DRIVE}
}

# Columns
set columns {}
lappend columns [dict create kind tap]
lappend columns [dict create kind dummy]
for {set c 0} {$c < $slices} {incr c} {
    lappend columns [dict create kind slice \
        bottom [lindex $order $c] top [lindex $order [expr {$slices - 1 - $c}]]]
}
lappend columns [dict create kind dummy]
lappend columns [dict create kind cascode]

# Devices of one column in one band
# Each device is {geometry drain gate source}, with terminals named by track.
proc column_devices {column band} {
    set kind [dict get $column kind]
    set dummy_source [list [source_half 8] VSS* VSS* VSS*]
    if {$kind eq "tap"} {
        return {}
    }
    if {($band eq "dummy_top" || $band eq "dummy_bottom") && $kind ne "cascode"} {
        return [list $dummy_source]
    }
    if {$kind eq "dummy"} {
        if {$band eq "source_top" || $band eq "source_bottom"} {
            return [list $dummy_source]
        }
        return {}
    }
    if {$kind eq "cascode"} {
        switch $band {
            switches {return [list [list [sized sg13_lv_nmos XCASCODE_P] TAIL_PLUS SEG_DRIVE STEER]]}
            driver_n {return [list [list [sized sg13_lv_nmos XCASCODE_N] SEG_DRIVE SEG SEG_BAR]]}
        }
        return {}
    }
    set slice [dict get $column bottom]
    set weight [weight $slice]
    switch $band {
        source_top {
            set other [dict get $column top]
            if {[weight $other] == 1} {
                return [list [list [source_half 1] VSS* VSS* VSS*]]
            }
            return [list [list [source_half [weight $other]] STEER_B VBU* VSS*]]
        }
        source_bottom {return [list [list [source_half $weight] STEER VBU* VSS*]]}
        switches {
            set device [switch_device $weight]
            return [list [list $device TAIL_PLUS SEG_DRIVE STEER] [list $device TAIL_MINUS SEG_BAR STEER]]
        }
        input_plus_p {return [list [list [input_device $weight] ARRAY_N* IN_P TAIL_PLUS]]}
        input_plus_n {return [list [list [input_device $weight] ARRAY_P* IN_N TAIL_PLUS]]}
        input_minus_p {return [list [list [input_device $weight] ARRAY_P* IN_P TAIL_MINUS]]}
        input_minus_n {return [list [list [input_device $weight] ARRAY_N* IN_N TAIL_MINUS]]}
        driver_n {
            return [list [list [sized sg13_lv_nmos XDRIVER_N1] SEG_BAR SEG VSS*] \
                         [list [sized sg13_lv_nmos XDRIVER_N2] SEG_DRIVE SEG_BAR VSS*]]
        }
        driver_p {
            return [list [list [sized sg13_lv_pmos XDRIVER_P1] SEG_BAR SEG VDD*] \
                         [list [sized sg13_lv_pmos XDRIVER_P2] SEG_DRIVE SEG_BAR VDD*]]
        }
    }
    return {}
}

# Net of a track in one column
proc net {column band track} {
    if {[string index $track end] eq "*"} {
        return [string range $track 0 end-1]
    }
    set kind [dict get $column kind]
    if {$kind eq "cascode"} {
        set names {switches,STEER ARRAY_P switches,SEG_DRIVE VDD switches,TAIL_PLUS SUM_P
                   driver_n,SEG_BAR ARRAY_N driver_n,SEG VDD driver_n,SEG_DRIVE SUM_N}
        return [dict get $names "$band,$track"]
    }
    set slice [dict get $column bottom]
    set mixer [string index $slice 0]
    switch $track {
        STEER {return "STEER_$slice"}
        STEER_B {return "STEER_[dict get $column top]"}
        IN_P {return "IN_${mixer}_P"}
        IN_N {return "IN_${mixer}_N"}
        SEG {return "SEG_$slice"}
    }
    return "${track}_$slice"
}

# Generate every device and size the columns
# A column holds its widest device row with 0.8 um to spare, and a slice
# column never less than the 9.9 um that its thirteen trunk places take.
array set widest {tap 3.0 slice 9.9 cascode 0.0}
foreach column $columns {
    set kind [dict get $column kind]
    set group [expr {$kind eq "dummy" ? "slice" : $kind}]
    foreach {band upper lower} $bands {
        set width 0.0
        foreach device [column_devices $column $band] {
            set shape $geometry([lindex $device 0])
            set width [expr {$width + [dict get $shape right] - [dict get $shape left] + 0.6}]
        }
        set widest($group) [expr {max($widest($group), $width + 0.2)}]
    }
}

# Place columns
set x 0.0
set index 0
foreach column $columns {
    set kind [dict get $column kind]
    dict set column left $x
    set x [expr {$x + $widest([expr {$kind eq "dummy" ? "slice" : $kind}])}]
    dict set column right $x
    lset columns $index $column
    incr index
}
set core_left 0.0
set core_right $x
puts "core width [snap $core_right] um in [llength $columns] columns"

# Role of a net in a slice column
proc role {column name} {
    set bottom [dict get $column bottom]
    switch -regexp -matchvar match -- $name {
        {^STEER_(.*)$} {return [expr {[lindex $match 1] eq $bottom ? "STEER" : "STEER_B"}]}
        {^IN_[IQ]_P$} {return IN_P}
        {^IN_[IQ]_N$} {return IN_N}
        {^SEG_BAR_} {return SEG_BAR}
        {^SEG_DRIVE_} {return SEG_DRIVE}
        {^SEG_} {return SEG}
        {^TAIL_PLUS_} {return TAIL_PLUS}
        {^TAIL_MINUS_} {return TAIL_MINUS}
    }
    return $name
}

# Trunk places in a slice column, 0.8 um apart and counted from its centre
# The two input trunks lie mirrored about the VSS trunk, each between it and
# a VSS shield at the same distance, with a free place on either side. The
# P and N inputs then see VSS alone over their whole run. A tail, VDD or
# segment drive trunk beside one input made the couplings unequal.
set trunk_slot {TAIL_PLUS -6 VBU -6 VDD -6 SEG_BAR -5 STEER_B -5 STEER -4
                IN_P -2 VSS 0 IN_N 2 SEG 4 SEG_DRIVE 5 TAIL_MINUS 6}
set shield_slots {-4 4}

cellname create tauquad_mixers
load tauquad_mixers
drc off

# Stack bands
# Tracks are 0.3 um wide on a 1 um pitch, which keeps the coupling between
# the array drains and between the inputs low. The channel between the two
# source rows only carries the steering nodes and is packed at 0.6 um. Each
# device row has a substrate tie below it, and the driver PMOS row an N-well
# tie instead.
set pitch 1.0
set channel_pitch 0.6
set y 0.0
set tracks {}
set ties {}
set channel_slices {}
foreach slice $order {
    if {[weight $slice] > 1} {
        lappend channel_slices $slice
    }
}
foreach {band upper lower} $bands {
    # Lay the tracks above the row
    foreach track $upper {
        set y [expr {$y - $pitch}]
        lappend tracks [list $band $track $y]
    }

    # Pack the channel
    if {$band eq "channel"} {
        foreach slice $channel_slices {
            set y [expr {$y - $channel_pitch}]
            set channel_track($slice) $y
        }
        set y [expr {$y - $pitch}]
        continue
    }
    if {$band eq "buses"} {
        continue
    }

    # Fit the tallest device of the row and its tie
    set device_top -1e9
    set device_bottom 1e9
    foreach column $columns {
        foreach device [column_devices $column $band] {
            set shape $geometry([lindex $device 0])
            set device_top [expr {max($device_top, [dict get $shape top])}]
            set device_bottom [expr {min($device_bottom, [dict get $shape bottom])}]
        }
    }
    set origin [expr {$y - 0.55 - $device_top}]
    set band_origin($band) $origin
    set tie [expr {$origin + $device_bottom - 0.75}]
    lappend ties [list $band $tie]
    set y [expr {$tie - 0.35}]

    # Lay the tracks below the row
    foreach track $lower {
        set y [expr {$y - $pitch}]
        lappend tracks [list $band $track $y]
    }
    set y [expr {$y - 0.3}]
}
set core_bottom [expr {$y - 0.3}]
puts "core height [snap [expr {-$core_bottom}]] um"

# Draw substrate and well ties
foreach entry $ties {
    lassign $entry band tie
    if {$band eq "driver_p"} {
        set well_top [expr {$band_origin(driver_p) + 1.2}]
        rect nwell $core_left [expr {$tie - 0.6}] $core_right $well_top
        rect nsubdiff [expr {$core_left + 0.3}] [expr {$tie - 0.18}] [expr {$core_right - 0.3}] [expr {$tie + 0.18}]
        rect nsubdiffcont [expr {$core_left + 0.4}] [expr {$tie - 0.08}] [expr {$core_right - 0.4}] [expr {$tie + 0.08}]
        rect metal1 [expr {$core_left + 0.3}] [expr {$tie - 0.13}] [expr {$core_right - 0.3}] [expr {$tie + 0.13}]
    } else {
        rect psubdiff $core_left [expr {$tie - 0.18}] $core_right [expr {$tie + 0.18}]
        rect psubdiffcont [expr {$core_left + 0.1}] [expr {$tie - 0.08}] [expr {$core_right - 0.1}] [expr {$tie + 0.08}]
        rect metal1 $core_left [expr {$tie - 0.13}] $core_right [expr {$tie + 0.13}]
    }
}

# Draw whole-core tracks
foreach entry $tracks {
    lassign $entry band track y
    if {[string index $track end] eq "*"} {
        rect metal3 $core_left [expr {$y - 0.15}] $core_right [expr {$y + 0.15}]
    }
}

# Draw channel tracks between the two halves of each slice
foreach column $columns {
    if {[dict get $column kind] ne "slice"} {
        continue
    }
    set slice [dict get $column bottom]
    if {[info exists channel_track($slice)]} {
        set home($slice) $column
    }
}
foreach column $columns {
    if {[dict get $column kind] ne "slice"} {
        continue
    }
    set slice [dict get $column top]
    if {![info exists channel_track($slice)]} {
        continue
    }
    set y $channel_track($slice)
    set left [expr {min([dict get $column left], [dict get $home($slice) left]) + 0.15}]
    set right [expr {max([dict get $column right], [dict get $home($slice) right]) - 0.15}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# Place devices and wire their terminals to tracks
set placed 0
foreach column $columns {
    array unset column_tracks
    array unset via_x
    array unset drawn
    set centre [expr {([dict get $column left] + [dict get $column right]) / 2.0}]
    foreach {band upper lower} $bands {
        set devices [column_devices $column $band]
        if {[llength $devices] == 0} {
            continue
        }

        # Find this band's tracks
        array unset upper_y
        array unset lower_y
        foreach entry $tracks {
            lassign $entry track_band track y
            if {$track_band ne $band} {
                continue
            }
            if {[lsearch -exact $upper $track] >= 0 && ![info exists upper_y($track)]} {
                set upper_y($track) $y
            } else {
                set lower_y($track) $y
            }
        }

        # Centre the row in the column
        set total 0.0
        foreach device $devices {
            set shape $geometry([lindex $device 0])
            set total [expr {$total + [dict get $shape right] - [dict get $shape left] + 0.6}]
        }
        set x [expr {$centre - ($total - 0.6) / 2.0}]
        foreach device $devices {
            lassign $device key drain gate source
            set shape $geometry($key)
            set origin_x [expr {$x - [dict get $shape left]}]
            set origin_y $band_origin($band)
            box values 0 0 0 0
            getcell [dict get $shape cell] child 0 0 parent [snap $origin_x] [snap $origin_y]
            incr placed
            set x [expr {$x + [dict get $shape right] - [dict get $shape left] + 0.6}]

            # Mark the tracks this column uses
            foreach track [list $drain $gate $source] {
                set column_tracks($band,$track) 1
            }

            # Tie the gates together and lead them up
            set strips [dict get $shape strips]
            set first [expr {$origin_x + [lindex $strips 0 0]}]
            set last [expr {$origin_x + [lindex $strips end 0]}]
            set gate_y [expr {$origin_y + [dict get $shape gate_bottom]}]
            rect metal1 [expr {$first - 0.13}] $gate_y [expr {$last + 0.13}] [expr {$gate_y + 0.3}]

            # Lead an N input's gate from the last strip, mirroring the P input
            # about the column's centre, so both inputs' tracks in the row have
            # one length. A single finger keeps the first strip, because its
            # last strip is the source, which leaves upwards too.
            set lead $first
            if {$gate eq "IN_N" && [llength $strips] % 2 == 1} {
                set lead $last
            }
            via via1 metal1 metal2 $lead [expr {$gate_y + 0.15}]
            set target $upper_y($gate)
            rect metal2 [expr {$lead - 0.13}] $gate_y [expr {$lead + 0.13}] [expr {$target + 0.15}]
            via via2 metal2 metal3 $lead $target
            lappend via_x($band,$gate) $lead

            # Lead drains down and sources up
            set index 0
            foreach strip $strips {
                lassign $strip strip_x strip_bottom strip_top
                set strip_x [expr {$origin_x + $strip_x}]
                set strip_bottom [expr {$origin_y + $strip_bottom}]
                set strip_top [expr {$origin_y + $strip_top}]
                if {$strip_top - $strip_bottom >= 0.3} {
                    set via_y [expr {($strip_top + $strip_bottom) / 2.0}]
                } else {
                    set via_y [expr {$strip_top - 0.15}]
                    rect metal1 [expr {$strip_x - 0.13}] [expr {$strip_top - 0.36}] [expr {$strip_x + 0.13}] $strip_top
                }
                via via1 metal1 metal2 $strip_x $via_y
                if {$index % 2 == 0} {
                    set target $lower_y($drain)
                    lappend via_x($band,$drain) $strip_x
                    rect metal2 [expr {$strip_x - 0.13}] [expr {$target - 0.15}] [expr {$strip_x + 0.13}] [expr {$via_y + 0.15}]
                } else {
                    set target $upper_y($source)
                    lappend via_x($band,$source) $strip_x
                    rect metal2 [expr {$strip_x - 0.13}] [expr {$via_y - 0.15}] [expr {$strip_x + 0.13}] [expr {$target + 0.15}]
                }
                via via2 metal2 metal3 $strip_x $target
                incr index
            }
        }
    }

    # Collect the tracks of every net in this column
    array unset net_tracks
    foreach entry $tracks {
        lassign $entry band track y
        if {[string index $track end] eq "*" || [info exists column_tracks($band,$track)]} {
            lappend net_tracks([net $column $band $track]) [list $y $band $track]
        }
    }
    if {[dict get $column kind] eq "slice"} {
        foreach slice [list [dict get $column bottom] [dict get $column top]] {
            if {[info exists channel_track($slice)]} {
                lappend net_tracks(STEER_$slice) [list $channel_track($slice) channel $slice]
            }
        }
    }
    if {[dict get $column kind] eq "tap"} {
        foreach entry $ties {
            lassign $entry band tie
            set name [expr {$band eq "driver_p" ? "VDD" : "VSS"}]
            lappend net_tracks($name) [list $tie tie $band]
        }
    }

    # Place each net's trunk
    # Slice columns give every role its own place, with nets of disjoint
    # extent sharing one, and keep the P and N members of a pair apart.
    set sequence 0
    array unset trunk_at
    foreach name [lsort [array names net_tracks]] {
        if {[llength $net_tracks($name)] < 2} {
            continue
        }

        # Join the array buses in the cascode column alone
        if {[dict get $column kind] ne "cascode" && $name in {ARRAY_P ARRAY_N}} {
            continue
        }
        if {[dict get $column kind] eq "slice"} {
            set slot [dict get $trunk_slot [role $column $name]]
            set trunk_at($name) [expr {$centre + 0.8 * $slot}]
        } else {
            set trunk_at($name) [expr {[dict get $column left] + 0.45 + 0.9 * $sequence}]
            incr sequence
        }
        foreach entry $net_tracks($name) {
            lassign $entry y band track
            lappend via_x($band,$track) $trunk_at($name)
        }
    }

    # Draw this column's own tracks as far as their vias reach
    foreach entry $tracks {
        lassign $entry band track y
        if {[string index $track end] ne "*" && [info exists column_tracks($band,$track)]} {
            set xs [lsort -real $via_x($band,$track)]
            set left [expr {[lindex $xs 0] - 0.15}]
            set right [expr {max([lindex $xs end] + 0.15, $left + 0.6)}]
            rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            lappend drawn($band,$track) [list $left $y $right]
        }
    }

    # Label the segment input and the summing nodes
    set kind [dict get $column kind]
    foreach {labelled band track} {slice driver_n SEG cascode switches TAIL_PLUS cascode driver_n SEG_DRIVE} {
        if {$kind eq $labelled && [info exists drawn($band,$track)]} {
            lassign [lindex $drawn($band,$track) 0] left y right
            port_label [net $column $band $track] metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }

    # Draw the trunks
    foreach name [array names trunk_at] {
        set trunk_x $trunk_at($name)
        set ys [lsort -real [lmap entry $net_tracks($name) {lindex $entry 0}]]
        rect metal4 [expr {$trunk_x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$trunk_x + 0.15}] [expr {[lindex $ys end] + 0.15}]
        foreach y $ys {
            via via3 metal3 metal4 $trunk_x $y
        }
    }

    # Shield the input trunks on their outer sides
    # Each shield spans both input trunks and takes VSS from the buses it crosses.
    if {$kind eq "slice"} {
        set input_ys {}
        foreach name [array names trunk_at] {
            if {[role $column $name] in {IN_P IN_N}} {
                lappend input_ys {*}[lmap entry $net_tracks($name) {lindex $entry 0}]
            }
        }
        set input_top [tcl::mathfunc::max {*}$input_ys]
        set input_bottom [tcl::mathfunc::min {*}$input_ys]
        foreach slot $shield_slots {
            set shield_x [expr {$centre + 0.8 * $slot}]
            rect metal4 [expr {$shield_x - 0.15}] [expr {$input_bottom - 0.15}] [expr {$shield_x + 0.15}] [expr {$input_top + 0.15}]
            foreach entry $net_tracks(VSS) {
                set y [lindex $entry 0]
                if {$y > $input_bottom && $y < $input_top} {
                    via via3 metal3 metal4 $shield_x $y
                }
            }
        }
    }

    # Tie the substrate and well strips to the supply trunks
    if {[dict get $column kind] eq "tap"} {
        foreach entry $ties {
            lassign $entry band tie
            set name [expr {$band eq "driver_p" ? "VDD" : "VSS"}]
            set tie_x $trunk_at($name)
            via via1 metal1 metal2 $tie_x $tie
            via via2 metal2 metal3 $tie_x $tie
            rect metal2 [expr {$tie_x - 0.2}] [expr {$tie - 0.2}] [expr {$tie_x + 0.2}] [expr {$tie + 0.2}]
            rect metal3 [expr {$tie_x - 0.2}] [expr {$tie - 0.2}] [expr {$tie_x + 0.2}] [expr {$tie + 0.2}]
        }
    }
}
puts "placed $placed devices"

# Label ports on metal
foreach entry $tracks {
    lassign $entry band track y
    if {$band eq "buses" || ($band eq "source_bottom" && $track eq "VBU*")} {
        set name [string range $track 0 end-1]
        port_label $name metal3 $core_left [expr {$y - 0.15}] [expr {$core_left + 1.0}] [expr {$y + 0.15}]
    }
}
# Check in Magic and write
drc on
drc catchup
select top cell
drc count total
save tauquad_mixers
gds write tauquad_mixers.gds
puts "wrote tauquad_mixers.gds"
quit -noprompt
