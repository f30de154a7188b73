namespace eval ringcheck {
    # class, Magic type as saved, aliases
    variable types {
        nfet nmos ntransistor nfet
        nfet scnmos scntransistor scnfet
        nfet npd npdfet sramnfet
        nfet npass npassfet srampassfet
        nfet nnmos nntransistor nnfet
        nfet mvnmos mvntransistor mvnfet
        nfet mvnnmos mvnntransistor mvnnfet
        nfet mvnmosesd mvntransistoresd mvnfetesd
        nfet nmoslvt nfetlvt
        nfet nsonos sonos
        pfet pmos ptransistor pfet
        pfet scpmos scptransistor scpfet
        pfet scpmoshvt scpfethvt
        pfet ppu ppufet srampfet
        pfet mvpmos mvptransistor mvpfet
        pfet mvpmosesd mvptransistoresd mvpfetesd
        pfet pmoslvt pfetlvt
        pfet pmosmvt pfetmvt
        pfet pmoshvt pfethvt
        ptap psubdiff psubstratepdiff ppdiff ppd psd ptap
        ptap mvpsubdiff mvpsubstratepdiff mvppdiff mvppd mvpsd mvptap
        ptap psubdiffcont psubstratepcontact psc ptapc
        ptap mvpsubdiffcont mvpsubstratepcontact mvpsc mvptapc
        ntap nsubdiff nsubstratendiff nndiff nnd nsd ntap
        ntap mvnsubdiff mvnsubstratendiff mvnndiff mvnnd mvnsd mvntap
        ntap nsubdiffcont nsubstratencontact nsc ntapc
        ntap mvnsubdiffcont mvnsubstratencontact mvnsc mvntapc
        dnwell dnwell dnw
        nwell nwell nw
    }

    variable class
    foreach line [split [string trim $types] \n] {
        set names [lassign $line kind]
        foreach name $names { set class($name) [list $kind [lindex $names 0]] }
    }
    unset line names kind name

    # Magic's DRC bookkeeping, not paint
    variable bookkeeping {checkpaint error_p error_s error_ps}

    proc classify {layer} {
        variable class
        if {[info exists class($layer)]} { return $class($layer) }
        return {}
    }

    proc ints {words} {
        foreach w $words { if {![string is entier -strict $w]} { return 0 } }
        return 1
    }

    proc parse {text} {
        set lines [split $text \n]
        if {[string trim $text] eq ""} { error "the file is empty" }
        if {[string trimright [lindex $lines 0]] ne "magic"} { error "the first line is not 'magic'" }
        set second [string trimright [lindex $lines 1]]
        if {![regexp {^tech (\S+)$} $second -> tech]} { error "line 2 names no tech" }
        if {$tech ne "sky130A"} { error "the layout names tech $tech, not sky130A" }

        set scale_um 0.01
        set rects {}
        set uses {}
        set section header
        set ended 0
        set n 1
        foreach line [lrange $lines 1 end] {
            incr n
            set line [string trimright $line]
            if {$line eq ""} continue
            if {$ended} { error "line $n follows '<< end >>': '$line'" }
            if {[regexp {^<< (\S+) >>$} $line -> layer]} {
                set section $layer
                if {$layer eq "end"} { set ended 1 }
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            set values [lrange $fields 1 end]
            set count [llength $values]
            set ok 0
            switch -- [lindex $fields 0] {
                tech { set ok [expr {$n == 2}] }
                magscale {
                    lassign $values a b
                    if {$section eq "header" && $count == 2 && [ints $values] && $a > 0 && $b > 0} {
                        set scale_um [expr {0.01 * $a / $b}]
                        set ok 1
                    }
                }
                timestamp { set ok [expr {$section in {header use} && $count == 1 && [ints $values]}] }
                rect {
                    if {$section ni {header labels properties elements use} && $count == 4 && [ints $values]} {
                        lappend rects [list $section {*}$values]
                        set ok 1
                    }
                }
                tri {
                    if {$section ni {header labels properties elements use} && $count == 5 \
                        && [ints [lrange $values 0 3]] && [regexp {^[nsew]+$} [lindex $values 4]]} {
                        if {[llength [classify $section]]} {
                            error "line $n: a non-Manhattan shape on $section, which ringcheck cannot judge"
                        }
                        set ok 1
                    }
                }
                use {
                    if {$count >= 1 && $count <= 3} {
                        lappend uses [list [lindex $values 0] [lindex $values 2]]
                        set section use
                        set ok 1
                    }
                }
                array - transform { set ok [expr {$section eq "use" && $count == 6 && [ints $values]}] }
                box { set ok [expr {$section eq "use" && $count == 4 && [ints $values]}] }
                rlabel - flabel - label - port { set ok [expr {$section eq "labels"}] }
                string { set ok [expr {$section eq "properties"}] }
                default { set ok [expr {$section eq "elements"}] }
            }
            if {!$ok} { error "line $n is not understood: '$line'" }
        }
        if {!$ended} { error "no '<< end >>' line, the file is cut short" }
        return [dict create scale_um $scale_um rects $rects uses $uses]
    }

    proc read_file {path} {
        if {![file exists $path]} { error "no such file" }
        if {![file isfile $path] || ![file readable $path]} { error "not a readable file" }
        if {[file size $path] == 0} { error "the file is empty" }
        set fh [open $path rb]
        set text [read $fh]
        close $fh
        if {[string first \0 $text] >= 0} { error "the file holds binary data" }
        return $text
    }

    # Subcells are looked for where Magic looks: the path on the use line, then the folders given.
    proc find_child {child where parent folders} {
        set tries {}
        if {$where ne ""} {
            set where [regsub -all {\$(\w+)} $where {$::env(\1)}]
            if {[catch {subst -nocommands -nobackslashes $where} where]} { set where "" }
            if {$where ne ""} {
                set where [file join [file dirname $parent] $where]
                lappend tries [file join $where $child.mag] $where
            }
        }
        foreach folder $folders { lappend tries [file join $folder $child.mag] }
        foreach try $tries {
            if {[file isfile $try] && [file extension $try] eq ".mag"} { return $try }
        }
        return ""
    }

    # every file of the hierarchy is held to the .mag syntax
    proc validate {path folders} {
        set seen [dict create [file rootname [file tail $path]] $path]
        set queue [list $path]
        while {[llength $queue]} {
            set queue [lassign $queue file]
            if {[catch {parse [read_file $file]} layout]} {
                if {$file eq $path} { error $layout }
                error "subcell [file tail $file]: $layout"
            }
            foreach use [dict get $layout uses] {
                lassign $use child where
                if {[dict exists $seen $child]} continue
                set found [find_child $child $where $file $folders]
                if {$found eq ""} { error "subcell $child (used in [file tail $file]) is not found" }
                dict set seen $child $found
                lappend queue $found
            }
        }
        return [dict values $seen]
    }

    proc bbox {rects} {
        lassign [lindex $rects 0] layer x0 y0 x1 y1
        foreach r $rects {
            lassign $r layer a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
        return [list $x0 $y0 $x1 $y1]
    }

    # Rectangles sharing an edge or an area are one shape; a corner alone does not join.
    proc components {rects} {
        set n [llength $rects]
        set parent {}
        for {set i 0} {$i < $n} {incr i} { lappend parent $i }
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $rects $i] layer ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $rects $j] layer bx0 by0 bx1 by1
                set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$ox < 0 || $oy < 0 || ($ox == 0 && $oy == 0)} continue
                set a $i
                while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
                set b $j
                while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
                if {$a != $b} { lset parent [expr {max($a, $b)}] [expr {min($a, $b)}] }
            }
        }
        set groups [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set a $i
            while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
            dict lappend groups $a [lindex $rects $i]
        }
        return [dict values $groups]
    }

    # grid on every edge of the rectangles, one cell of margin all round
    proc grid {rects} {
        lassign [bbox $rects] bx0 by0 bx1 by1
        set xs [list [expr {$bx0 - 1}] [expr {$bx1 + 1}]]
        set ys [list [expr {$by0 - 1}] [expr {$by1 + 1}]]
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            lappend xs $x0 $x1; lappend ys $y0 $y1
        }
        set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
        set xi {}; set yi {}
        set i 0; foreach x $xs { dict set xi $x $i; incr i }
        set j 0; foreach y $ys { dict set yi $y $j; incr j }
        return [dict create nx [expr {[llength $xs] - 1}] ny [expr {[llength $ys] - 1}] xs $xs ys $ys xi $xi yi $yi]
    }

    proc cells {grid rects} {
        set ny [dict get $grid ny]
        set xi [dict get $grid xi]; set yi [dict get $grid yi]
        set out {}
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            for {set i [dict get $xi $x0]} {$i < [dict get $xi $x1]} {incr i} {
                for {set j [dict get $yi $y0]} {$j < [dict get $yi $y1]} {incr j} {
                    lappend out [expr {$i * $ny + $j}]
                }
            }
        }
        return $out
    }

    proc mask {grid rects} {
        set m [lrepeat [expr {[dict get $grid nx] * [dict get $grid ny]}] 0]
        foreach k [cells $grid $rects] { lset m $k 1 }
        return $m
    }

    # Sets to value every cell reached from start through cells neither blocked nor marked, and returns them.
    # The flood steps diagonally too, so two tap shapes that meet only at a corner leave a ring open.
    proc fill {grid blocked marks_name start value} {
        upvar 1 $marks_name marks
        set nx [dict get $grid nx]; set ny [dict get $grid ny]
        lset marks $start $value
        set queue [list $start]
        set head 0
        while {$head < [llength $queue]} {
            set k [lindex $queue $head]
            incr head
            set i [expr {$k / $ny}]; set j [expr {$k % $ny}]
            foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
                set a [expr {$i + $di}]; set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                set next [expr {$a * $ny + $b}]
                if {[lindex $marks $next] || [lindex $blocked $next]} continue
                lset marks $next $value
                lappend queue $next
            }
        }
        return $queue
    }

    # cells reached from beyond the bounding box through cells free of the blocking paint
    proc outside {grid blocked} {
        set seen [lrepeat [expr {[dict get $grid nx] * [dict get $grid ny]}] 0]
        fill $grid $blocked seen 0 1
        return $seen
    }

    proc any {marks indices} {
        foreach k $indices { if {[lindex $marks $k]} { return 1 } }
        return 0
    }

    proc all {marks indices} {
        foreach k $indices { if {![lindex $marks $k]} { return 0 } }
        return 1
    }

    proc overlap {a b} {
        lassign $a ax0 ay0 ax1 ay1
        lassign $b bx0 by0 bx1 by1
        return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
    }

    # Openings of one tap shape, flooded from outside with this shape alone blocking, and their areas in square
    # file units. Each opening is a ring of its own, so a ring with a bar across it is two rings. Every group of
    # rectangles that the shape encloses is given with the openings it lies in.
    proc openings {shape groups} {
        set rects $shape
        foreach group $groups { lappend rects {*}$group }
        set grid [grid $rects]
        set xs [dict get $grid xs]; set ys [dict get $grid ys]
        set ny [dict get $grid ny]
        set blocked [mask $grid $shape]

        # outside -1, openings 1, 2, ...
        set marks [lrepeat [expr {[dict get $grid nx] * $ny}] 0]
        fill $grid $blocked marks 0 -1
        set areas {}
        set label 0
        for {set k 0} {$k < [llength $marks]} {incr k} {
            if {[lindex $marks $k] || [lindex $blocked $k]} continue
            incr label
            set area 0
            foreach cell [fill $grid $blocked marks $k $label] {
                set i [expr {$cell / $ny}]; set j [expr {$cell % $ny}]
                incr area [expr {([lindex $xs $i+1] - [lindex $xs $i]) * ([lindex $ys $j+1] - [lindex $ys $j])}]
            }
            dict set areas $label $area
        }

        set inside {}
        set index 0
        foreach group $groups {
            set labels {}
            foreach k [cells $grid $group] {
                set mark [lindex $marks $k]
                if {$mark < 0} { set labels out; break }
                if {$mark > 0 && $mark ni $labels} { lappend labels $mark }
            }
            if {$labels ne "out"} { dict set inside $index [lsort -integer $labels] }
            incr index
        }
        return [dict create areas $areas inside $inside]
    }

    # group wholly over the union of cover
    proc covered {group cover} {
        set box [bbox $group]
        set near {}
        foreach r $cover { if {[overlap $box [lrange $r 1 4]]} { lappend near $r } }
        if {![llength $near]} { return 0 }
        set grid [grid [concat $group $near]]
        return [all [mask $grid $near] [cells $grid $group]]
    }

    # rects: {layer x0 y0 x1 y1} in file units; misses come sorted by x, then y, then name
    proc check {rects} {
        set shapes [dict create nfet {} pfet {} ptap {} ntap {} dnwell {} nwell {}]
        foreach r $rects {
            lassign $r layer x0 y0 x1 y1
            set kind [classify $layer]
            if {![llength $kind]} continue
            if {$x0 >= $x1 || $y0 >= $y1} { error "an empty or reversed rectangle on $layer: $x0 $y0 $x1 $y1" }
            lassign $kind kind type
            dict lappend shapes $kind [list $type $x0 $y0 $x1 $y1]
        }

        # devices, one per connected channel of one type
        set devices {}
        foreach kind {nfet pfet} {
            set bytype [dict create]
            foreach r [dict get $shapes $kind] { dict lappend bytype [lindex $r 0] $r }
            dict for {type list} $bytype {
                foreach group [components $list] { lappend devices [list $kind $type $group] }
            }
        }
        set tubs [components [dict get $shapes dnwell]]
        set result [dict create devices [llength $devices] tubs [llength $tubs] misses {}]
        if {![llength $devices] && ![llength $tubs]} { return $result }
        set taps [dict create ptap [components [dict get $shapes ptap]] ntap [components [dict get $shapes ntap]]]

        # rings round each device: {area tap shape openings}
        set boxes [lmap device $devices { bbox [lindex $device 2] }]
        set around [dict create]
        set within [dict create]
        set number 0
        dict for {tap list} $taps {
            foreach shape $list {
                incr number
                # fewer than four rectangles close no loop
                if {[llength $shape] < 4} continue
                lassign [bbox $shape] sx0 sy0 sx1 sy1
                set near {}
                set index 0
                foreach box $boxes {
                    lassign $box x0 y0 x1 y1
                    if {$x0 >= $sx0 && $y0 >= $sy0 && $x1 <= $sx1 && $y1 <= $sy1} { lappend near $index }
                    incr index
                }
                if {![llength $near]} continue
                set found [openings $shape [lmap index $near { lindex $devices $index 2 }]]
                set areas [dict get $found areas]
                dict for {position labels} [dict get $found inside] {
                    set index [lindex $near $position]
                    set area 0
                    foreach label $labels {
                        incr area [dict get $areas $label]
                        dict lappend within $number,$label $index
                    }
                    dict lappend around $index [list $area $tap $number $labels]
                }
            }
        }

        # The innermost ring is the one of least area. Rings that both enclose a device are nested unless P+ and
        # N+ paint overlap, which Magic cannot save, and rings of equal least area must then all be right.
        set misses {}
        set index 0
        foreach device $devices {
            lassign $device kind type group
            set rings [expr {[dict exists $around $index] ? [dict get $around $index] : {}}]
            incr index
            # an nfet in the isolated p-well is ringed by its tub's n-well ring
            if {$kind eq "nfet" && [covered $group [dict get $shapes dnwell]]} continue
            lassign [dict get {nfet {ptap pfet} pfet {ntap nfet}} $kind] want other
            set ok [llength $rings]
            if {$ok} {
                set least [lindex [lsort -integer -index 0 $rings] 0 0]
                foreach ring $rings {
                    lassign $ring area tap number labels
                    if {$area != $least} continue
                    if {$tap ne $want} { set ok 0 }
                    foreach label $labels {
                        foreach held [dict get $within $number,$label] {
                            if {[lindex $devices $held 0] eq $other} { set ok 0 }
                        }
                    }
                }
            }
            if {!$ok} {
                lassign [bbox $group] x0 y0
                lappend misses [list $x0 $y0 "$kind $type"]
            }
        }

        # every tub inside a closed N+ loop round its p-well; only tap shapes over the tub can close one
        foreach tub $tubs {
            set box [bbox $tub]
            set wells {}
            foreach r [dict get $shapes nwell] { if {[overlap $box [lrange $r 1 4]]} { lappend wells $r } }
            set loops {}
            foreach shape [dict get $taps ntap] { if {[overlap $box [bbox $shape]]} { lappend loops {*}$shape } }
            set grid [grid [concat $tub $wells $loops]]
            set open [outside $grid [mask $grid $loops]]
            set well [mask $grid $wells]
            foreach k [cells $grid $tub] {
                if {![lindex $well $k] && [lindex $open $k]} {
                    lappend misses [list {*}[lrange $box 0 1] tub]
                    break
                }
            }
        }
        set misses [lsort -dictionary -index 2 $misses]
        set misses [lsort -integer -index 1 $misses]
        dict set result misses [lsort -integer -index 0 $misses]
        return $result
    }

    proc report {cell scale_um rects} {
        set paint 0
        variable bookkeeping
        foreach r $rects { if {[lindex $r 0] ni $bookkeeping} { incr paint } }
        if {!$paint} { return [list 2 "ringcheck: $cell is empty"] }
        set result [check $rects]
        set lines {}
        foreach miss [dict get $result misses] {
            lassign $miss x y name
            lappend lines [format "ringcheck: guard ring missing around %s at (%.3f, %.3f) um in %s" \
                $name [expr {$x * $scale_um}] [expr {$y * $scale_um}] $cell]
        }
        if {[llength $lines]} { return [list 1 {*}$lines] }
        return [list 0 "ringcheck: $cell passed ([dict get $result devices] devices, [dict get $result tubs] tubs)"]
    }

    proc run {given} {
        set path [file normalize $given]
        set cell [file rootname [file tail $path]]
        if {[file extension $path] ne ".mag"} { return [list 2 "ringcheck: cannot read $given: not a .mag file"] }

        ::magic::drc off
        ::magic::addpath [file dirname $path]
        if {[catch {validate $path [::magic::path search]} err]} {
            return [list 2 "ringcheck: cannot read $given: $err"]
        }

        ::magic::load [file rootname $path]
        set names [::magic::cellname list allcells]
        foreach name $names {
            if {"not-found" in [::magic::cellname flags $name]} {
                return [list 2 "ringcheck: cannot read $given: Magic did not find subcell $name"]
            }
        }
        set flat ringcheck_flat
        while {$flat in $names} { append flat _ }
        ::magic::flatten -nolabels $flat
        ::magic::load $flat

        # tcllib is loaded here, inside the caught run, so that its absence fails the check
        package require fileutil
        set dir [fileutil::maketempdir -prefix ringcheck-]
        try {
            ::magic::save [file join $dir $flat]
            set saved [file join $dir $flat.mag]
            if {[catch {parse [read_file $saved]} layout]} {
                return [list 2 "ringcheck: cannot read the flattened $cell: $layout"]
            }
        } finally {
            file delete -force $dir
        }
        return [report $cell [dict get $layout scale_um] [dict get $layout rects]]
    }

    proc main {} {
        if {![info exists ::env(MAG)] || $::env(MAG) eq ""} {
            puts "ringcheck: cannot read the layout: MAG is not set"
            return 2
        }
        set out [run $::env(MAG)]
        puts [join [lrange $out 1 end] \n]
        return [lindex $out 0]
    }
}

# Magic ends a batch script that stops on an error with status 0, so every error is caught here.
if {![info exists ::ringcheck::library]} {
    if {[catch {ringcheck::main} status]} {
        puts "ringcheck: failed: $status"
        exit 2
    }
    exit $status
}
