namespace eval ::guard_ring {
    variable pair_nets {inp inn}
    variable supply vss
    variable tap_layers {psubdiff psubdiffcont}
    variable well_layers {pwell isosub}
    variable mos_classes {mosfet asymmetric msubckt}
    variable other_classes {
        bjt capacitor capreverse resistor devresistor diode pdiode ndiode
        subckt rsubckt csubckt
    }

    # A leading zero would make Tcl read a coordinate as octal.
    variable integer {-?(?:0|[1-9]\d*)}
}

proc ::guard_ring::fail {reason} {
    return -code error -errorcode GUARD_RING $reason
}

proc ::guard_ring::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# parsing of Magic files

# Magic writes a .mag file on the coarsest grid that holds its geometry, so
# its coordinates are converted to the internal units of the session, which
# the .ext file uses. Returns internal units per file unit as {numerator
# denominator}, given lambda as [tech lambda] reports it.
proc ::guard_ring::mag_scale {text lambda} {
    lassign $lambda lambda_numerator lambda_denominator
    set numerator 1
    set denominator 1
    foreach line [mag_lines $text] {
        if {[regexp {^magscale } $line]
                && ![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]} {
            fail "not a scale line: '$line'"
        }
    }
    return [list [expr {$numerator * $lambda_denominator}] [expr {$denominator * $lambda_numerator}]]
}

# lines of a .mag file before its end marker, which a truncated file lacks
proc ::guard_ring::mag_lines {text} {
    set lines [split $text \n]
    set end [lsearch -exact $lines "<< end >>"]
    if {$end < 0} {
        fail "no end marker in the saved layout"
    }
    return [lrange $lines 0 $end-1]
}

proc ::guard_ring::scaled {value scale} {
    lassign $scale numerator denominator
    set product [expr {$value * $numerator}]
    if {$product % $denominator} {
        fail "coordinate $value is off the internal grid"
    }
    return [expr {$product / $denominator}]
}

# Returns a dict from each of the given layers to its rectangles {x1 y1 x2 y2}
# in a .mag file, in internal units. A layer that is absent maps to an empty
# list.
proc ::guard_ring::mag_rects {text layers lambda} {
    variable integer
    set scale [mag_scale $text $lambda]
    set rects [dict create]
    foreach layer $layers {
        dict set rects $layer {}
    }
    set layer ""
    set number 0
    foreach line [mag_lines $text] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set layer [expr {$section in $layers ? $section : ""}]
            continue
        }
        if {$layer eq ""} {
            continue
        }
        set pattern "^rect ($integer) ($integer) ($integer) ($integer)\$"
        if {![regexp $pattern $line -> x1 y1 x2 y2]
                || $x1 >= $x2 || $y1 >= $y2} {
            fail "line $number of the $layer paint is not a rectangle: '$line'"
        }
        set rect {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend rect [scaled $value $scale]
        }
        dict lappend rects $layer $rect
    }
    return $rects
}

# Returns every label of a .mag file as {layer x1 y1 x2 y2 text}, in
# internal units.
proc ::guard_ring::mag_labels {text lambda} {
    variable integer
    set scale [mag_scale $text $lambda]
    set labels {}
    set number 0
    foreach line [mag_lines $text] {
        incr number
        if {![regexp {^(rlabel|flabel) } $line -> kind]} {
            continue
        }

        # flabel adds font, size, rotation and offset before the text
        set fields "^\\S+ (\\S+) (?:s )?($integer) ($integer) ($integer) ($integer) \\d+ "
        if {$kind eq "flabel"} {
            append fields {\S+ \d+ -?\d+ -?\d+ -?\d+ }
        }
        if {![regexp [string cat $fields {(\S+)$}] $line -> layer x1 y1 x2 y2 name]} {
            fail "line $number is not a label: '$line'"
        }
        set label [list $layer]
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend label [scaled $value $scale]
        }
        lappend labels [lappend label $name]
    }
    return $labels
}

# Returns the transistors of a flat .ext file as {model x y gate}, where x y
# is the lower left corner of the gate and gate is the list of every name of
# the gate node.
proc ::guard_ring::ext_transistors {text} {
    variable mos_classes
    variable other_classes
    variable integer

    # names that equiv lines join
    set group [dict create]
    foreach line [split $text \n] {
        if {![regexp {^equiv "([^"]*)" "([^"]*)"$} $line -> first second]} {
            continue
        }
        set joined [lsort -unique [concat \
            [expr {[dict exists $group $first] ? [dict get $group $first] : [list $first]}] \
            [expr {[dict exists $group $second] ? [dict get $group $second] : [list $second]}]]]
        foreach name $joined {
            dict set group $name $joined
        }
    }

    set transistors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        switch -- [lindex $words 0] {
            use {
                fail "line $number places a subcell in the flattened layout: '$line'"
            }
            fet {
                fail "line $number is an old-style fet record: '$line'"
            }
            equiv {
                if {[llength $words] != 3} {
                    fail "line $number is not an equiv record: '$line'"
                }
                continue
            }
            device {}
            default {
                continue
            }
        }
        set class [lindex $words 1]
        if {$class in $other_classes} {
            continue
        }
        if {$class ni $mos_classes} {
            fail "line $number has an unknown device class '$class': '$line'"
        }
        lassign [lrange $words 2 6] model x1 y1 x2 y2
        set nodes {}
        foreach word [lrange $words 7 end] {
            if {[string index $word 0] eq "\""} {
                lappend nodes [string range $word 1 end-1]
            }
        }
        if {$model eq "" || [llength $nodes] < 3
                || ![regexp "^$integer $integer $integer $integer\$" "$x1 $y1 $x2 $y2"]} {
            fail "line $number is not a transistor record: '$line'"
        }

        # the substrate comes first, then the gate
        set gate [lindex $nodes 1]
        set names [expr {[dict exists $group $gate] ? [dict get $group $gate] : [list $gate]}]
        lappend transistors [list $model $x1 $y1 $names]
    }
    return $transistors
}

# Returns the transistors whose gate has one of the input pair names, each
# with that name appended.
proc ::guard_ring::pair_transistors {transistors} {
    variable pair_nets
    set pair {}
    foreach transistor $transistors {
        foreach net $pair_nets {
            if {$net in [lindex $transistor 3]} {
                lappend pair [linsert $transistor end $net]
                break
            }
        }
    }
    return $pair
}

# geometry

# Joins rectangles that share a whole edge or overlap along it, first in
# rows and then in columns, until none join. The union is unchanged, so the
# enclosure test sees the same material on a much smaller grid.
proc ::guard_ring::merge_rects {rects} {
    while 1 {
        set count [llength $rects]
        foreach {along across} {0 1 1 0} {
            set merged {}
            set last {}
            foreach rect [lsort -integer -index $across \
                    [lsort -integer -index [expr {$across + 2}] \
                    [lsort -integer -index $along $rects]]] {
                if {[llength $last]
                        && [lindex $last $across] == [lindex $rect $across]
                        && [lindex $last $across+2] == [lindex $rect $across+2]
                        && [lindex $rect $along] <= [lindex $last $along+2]} {
                    if {[lindex $rect $along+2] > [lindex $last $along+2]} {
                        lset last $along+2 [lindex $rect $along+2]
                    }
                    continue
                }
                if {[llength $last]} {
                    lappend merged $last
                }
                set last $rect
            }
            if {[llength $last]} {
                lappend merged $last
            }
            set rects $merged
        }
        if {[llength $rects] == $count} {
            return $rects
        }
    }
}

# Returns the indices of the points that the outside reaches without
# crossing the ring rectangles. Each point stands for the unit square above
# and to the right of it. The grid has one cell for each span between
# successive rectangle edges, and the fill also steps diagonally, so two
# rectangles that meet only at a corner leave a gap.
proc ::guard_ring::open_points {ring points} {
    set ring [merge_rects $ring]
    set xs {}
    set ys {}
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach point $points {
        lassign $point x y
        lappend xs $x [expr {$x + 1}]
        lappend ys $y [expr {$y + 1}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set column [dict create]
    set row [dict create]
    set i 0
    foreach x $xs {
        dict set column $x $i
        incr i
    }
    set j 0
    foreach y $ys {
        dict set row $y $j
        incr j
    }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # cells: 0 free, 1 tap, 2 reached
    set grid [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        set i2 [dict get $column $x2]
        set j2 [dict get $row $y2]
        for {set j [dict get $row $y1]} {$j < $j2} {incr j} {
            for {set i [dict get $column $x1]} {$i < $i2} {incr i} {
                lset grid [expr {$j * $nx + $i}] 1
            }
        }
    }

    # fill from the margin corner
    lset grid 0 2
    set queue [list 0 0]
    set next 0
    while {$next < [llength $queue]} {
        set i [lindex $queue $next]
        set j [lindex $queue $next+1]
        incr next 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} {
                continue
            }
            set cell [expr {$nj * $nx + $ni}]
            if {[lindex $grid $cell] == 0} {
                lset grid $cell 2
                lappend queue $ni $nj
            }
        }
    }

    set open {}
    set index 0
    foreach point $points {
        lassign $point x y
        set state [lindex $grid [expr {[dict get $row $y] * $nx + [dict get $column $x]}]]
        if {$state == 1} {
            fail "the transistor at ($x, $y) overlaps the tap"
        }
        if {$state == 2} {
            lappend open $index
        }
        incr index
    }
    return $open
}

# Magic reports a damaged stream only in its log and keeps what it read, so
# the record chain is walked here first. It must end in ENDLIB, and only
# zero padding may follow.
proc ::guard_ring::gds_complete {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    while 1 {
        if {$offset + 4 > $size
                || ![binary scan $data @${offset}Sucu length type]
                || $length < 4 || $length % 2 || $offset + $length > $size} {
            fail "$path: not a complete GDS stream (record at byte $offset)"
        }
        incr offset $length
        if {$type == 4} {
            break
        }
    }
    if {[string trimright [string range $data $offset end] \0] ne ""} {
        fail "$path: data after the end of the GDS library"
    }
}

# the check in Magic

proc ::guard_ring::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc ::guard_ring::check {gds cell scratch} {
    variable pair_nets
    variable supply
    variable tap_layers
    variable well_layers

    if {![file isfile $gds] || ![file readable $gds]} {
        fail "$gds: no such readable file"
    }
    gds_complete $gds
    cd $scratch

    # read and flatten
    if {[catch {gds read $gds} message]} {
        fail "$gds: unreadable GDS ($message)"
    }
    set cells [cellname list allcells]
    if {$cell ni $cells} {
        fail "$gds: no cell $cell"
    }
    load $cell
    units internal
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    set flat guard_ring_flat
    set supply_cell guard_ring_supply
    while {$flat in $cells || $supply_cell in $cells} {
        append flat _
        append supply_cell _
    }
    flatten $flat
    load $flat
    select top cell
    set bbox [select bbox]
    if {[llength $bbox] != 4} {
        fail "$cell is empty"
    }
    save $flat

    # input pair from the extracted transistors
    extract no all
    extract all
    set ext [file join $scratch $flat.ext]
    if {![file isfile $ext]} {
        fail "$cell: extraction wrote no $flat.ext"
    }
    set pair [pair_transistors [ext_transistors [read_text $ext]]]
    foreach net $pair_nets {
        if {[llength [lsearch -all -index 4 -exact $pair $net]] == 0} {
            fail "$cell: no input pair, no transistor has its gate on $net"
        }
    }

    # Magic draws p-well under every tap when it reads GDS and joins the taps
    # through it, so the well is erased before the vss net is traced. A ring
    # that reached vss only through the well would pass otherwise.
    box values {*}$bbox
    foreach layer $well_layers {
        erase $layer
    }
    select clear
    set traced 0
    set lambda [tech lambda]
    foreach label [mag_labels [read_text [file join $scratch $flat.mag]] $lambda] {
        lassign $label layer x1 y1 x2 y2 name
        if {$name ne $supply || $layer eq "space" || $layer in $well_layers} {
            continue
        }
        incr traced

        # A point label may sit on the edge of its paint, so all four unit
        # squares around it are tried. They all lie on the label's layer,
        # which makes them one net.
        if {$x1 < $x2 && $y1 < $y2} {
            set probes [list $x1 $y1]
        } else {
            set probes [list $x1 $y1 [expr {$x1 - 1}] $y1 $x1 [expr {$y1 - 1}] \
                [expr {$x1 - 1}] [expr {$y1 - 1}]]
        }
        foreach {x y} $probes {
            box values $x $y [expr {$x + 1}] [expr {$y + 1}]
            select more net $layer
        }
    }
    if {$traced == 0} {
        fail "$cell: no $supply label on wiring"
    }

    # a zero timestamp keeps Magic from warning that the saved selection is
    # out of date
    cellname timestamp __SELECT__ 0
    select save $supply_cell
    set taps [mag_rects [read_text [file join $scratch $supply_cell.mag]] \
        $tap_layers $lambda]
    set ring [concat {*}[dict values $taps]]
    if {[llength $ring] == 0} {
        fail "$cell: no p+ tap on $supply"
    }

    # A transistor is one connected piece of gate and diffusion that never
    # overlaps tap, so the corner square of its gate is enclosed exactly
    # when the whole transistor is.
    set points {}
    foreach transistor $pair {
        lappend points [lrange $transistor 1 2]
    }
    set open [open_points $ring $points]
    if {[llength $open]} {
        set places {}
        foreach index $open {
            lassign [lindex $pair $index] model x y names net
            lappend places [format "%s gate at (%.3f, %.3f) um" $net \
                [expr {double($x) / $per_um}] [expr {double($y) / $per_um}]]
        }
        fail "$cell: [llength $open] of [llength $pair] input pair transistors\
            not enclosed by p+ tap on $supply: [join $places {, }]"
    }
    set counts {}
    foreach net $pair_nets {
        lappend counts "[llength [lsearch -all -index 4 -exact $pair $net]] on $net"
    }
    return "[llength $pair] input pair transistors of $cell ([join $counts {, }])\
        enclosed by p+ tap on $supply"
}

proc ::guard_ring::main {} {
    set origin [pwd]
    set scratch ""
    set status 1
    try {
        if {![namespace exists ::magic]} {
            fail "not running in Magic"
        }
        set gds [file normalize [setting GUARD_RING_GDS]]
        set cell [setting GUARD_RING_CELL]
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base guard-ring-[pid]]
        file delete -force $scratch
        file mkdir $scratch
        set summary [check $gds $cell $scratch]
        puts "guard ring: PASS $summary"
        set status 0
    } trap GUARD_RING {reason} {
        puts "guard ring: FAIL $reason"
    } on error {message} {
        puts "guard ring: FAIL Magic error: $message"
    }
    cd $origin
    if {$scratch ne ""} {
        file delete -force $scratch
    }
    return $status
}

# Magic exits with status 0 after an error in its script, so every outcome
# leaves through this explicit exit. Tests that load the procedures alone
# set library_only first.
if {![info exists ::guard_ring::library_only]} {
    exit [::guard_ring::main]
}
