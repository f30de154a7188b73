namespace eval primcheck {
    # Magic type as saved, then its aliases
    variable device_types {
        # wells
        dnwell dnw
        isosubstrate isosub
        photodiode photo
        nwell nw
        pwell pw
        rpw rpwell
        pbase npn
        nbase pnp

        # transistors and varactors
        nmos ntransistor nfet
        scnmos scntransistor scnfet
        npd npdfet sramnfet
        npass npassfet srampassfet
        pmos ptransistor pfet
        scpmos scptransistor scpfet
        scpmoshvt scpfethvt
        ppu ppufet srampfet
        nnmos nntransistor nnfet
        mvnmos mvntransistor mvnfet
        mvpmos mvptransistor mvpfet
        mvnnmos mvnntransistor mvnnfet
        mvnmosesd mvntransistoresd mvnfetesd
        mvpmosesd mvptransistoresd mvpfetesd
        varactor varact var
        mvvaractor mvvaract mvvar
        pmoslvt pfetlvt
        pmosmvt pfetmvt
        pmoshvt pfethvt
        nmoslvt nfetlvt
        varactorhvt varacthvt varhvt
        nsonos sonos
        sramnvar corenvar corenvaractor
        srampvar corepvar corepvaractor

        # diffusion, taps and their contacts
        fomfill
        ndiff ndiffusion ndif
        pdiff pdiffusion pdif
        mvndiff mvndiffusion mvndif
        mvpdiff mvpdiffusion mvpdif
        ndiffc ndcontact ndc
        pdiffc pdcontact pdc
        mvndiffc mvndcontact mvndc
        mvpdiffc mvpdcontact mvpdc
        psubdiff psubstratepdiff ppdiff ppd psd ptap
        nsubdiff nsubstratendiff nndiff nnd nsd ntap
        mvpsubdiff mvpsubstratepdiff mvppdiff mvppd mvpsd mvptap
        mvnsubdiff mvnsubstratendiff mvnndiff mvnnd mvnsd mvntap
        psubdiffcont psubstratepcontact psc ptapc
        nsubdiffcont nsubstratencontact nsc ntapc
        mvpsubdiffcont mvpsubstratepcontact mvpsc mvptapc
        mvnsubdiffcont mvnsubstratencontact mvnsc mvntapc
        extdrain ed

        # resistors
        npolyres npres mrp1
        ppolyres ppres xhrpoly
        xpolyres xpres xres uhrpoly
        xpolycontact xpolyc xpc
        ndiffres rnd rdn rndiff
        pdiffres rpd rdp rpdiff
        mvndiffres mvrnd mvrdn mvrndiff
        mvpdiffres mvrpd mvrdp mvrpdiff
        rmp
        rlocali rli1 rli
        rmetal1 rm1 rmet1
        rmetal2 rm2 rmet2
        rmetal3 rm3 rmet3
        rmetal4 rm4 rmet4
        rm5 rmetal5 rmet5

        # diodes
        pdiode pdi
        ndiode ndi
        nndiode nndi
        pdiodec pdic
        ndiodec ndic
        nndiodec nndic
        mvpdiode mvpdi
        mvndiode mvndi
        mvpdiodec mvpdic
        mvndiodec mvndic
        pdiodelvt pdilvt
        pdiodehvt pdihvt
        ndiodelvt ndilvt
        pdiodelvtc pdilvtc
        pdiodehvtc pdihvtc
        ndiodelvtc ndilvtc

        # MIM capacitors
        mimcap mim capm
        mimcapcontact mimcapc mimcc capmc
        mimcap2 mim2 capm2
        mimcap2contact mimcap2c mim2cc capm2c
    }

    # wires, their fill and the marks that draw no mask
    variable wire_types {
        poly p polysilicon
        polycont pc pcontact polycut polyc
        polyfill
        locali li1 li
        corelocali coreli1 coreli
        viali vial mcon m1c v0
        lifill
        metal1 m1 met1
        via1 m2contact m2cut m2c via v v1
        m1fill
        metal2 m2 met2
        via2 m3contact m3cut m3c v2
        m2fill
        metal3 m3 met3
        via3 v3
        m3fill
        metal4 m4 met4
        via4 v4
        m4fill
        metal5 m5 met5
        m5fill
        mrdlcontact mrdlc pi1
        metalrdl mrdl metrdl rdl
        pi2
        ubm
        glass
        fillblock
        comment
        obswell
        obsactive
        mvobsactive
        obsli1 obsli
        obsli1c obsmcon
        obsm1
        obsm2
        obsm3
        obsm4
        obsm5
        obsmrdl
        obscomment
    }

    # Magic's DRC bookkeeping, not paint
    variable bookkeeping {checkpaint error_p error_s error_ps}

    # class and names of every type, and class and saved name by any name
    variable table {}
    variable kind
    foreach {list class} {device_types device wire_types wire} {
        foreach line [split [set $list] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lappend table [list $class {*}$line]
            foreach name $line { set kind($name) [list $class [lindex $line 0]] }
        }
    }
    foreach name $bookkeeping { set kind($name) [list bookkeeping $name] }
    unset list class line name

    # class and saved name of a layer, or an error for a name the kit does not have
    proc layer {name} {
        variable kind
        if {![info exists kind($name)]} { error "layer $name is not a type of the sky130A kit" }
        return $kind($name)
    }

    proc integers {words} {
        foreach word $words { if {![string is entier -strict $word]} { return 0 } }
        return 1
    }

    proc read_layout {path} {
        if {![file exists $path]} { error "no such file" }
        if {![file isfile $path] || ![file readable $path]} { error "not a readable file" }
        set fh [open $path rb]
        set text [read $fh]
        close $fh
        if {[string trim $text] eq ""} { error "the file is empty" }
        if {[string first \0 $text] >= 0} { error "the file holds binary data" }
        return $text
    }

    # paint, as {class layer x0 y0 x1 y1} in file units, and uses, as {cell path}
    proc parse {text} {
        set lines [split $text \n]
        if {[string trimright [lindex $lines 0]] ne "magic"} { error "the first line is not 'magic'" }
        if {![regexp {^tech (\S+)$} [string trimright [lindex $lines 1]] -> tech]} { error "line 2 names no tech" }
        if {$tech ne "sky130A"} { error "the layout names tech $tech, not sky130A" }

        set scale_um 0.01
        set paint {}
        set uses {}
        set section header
        set number 2
        foreach line [lrange $lines 2 end] {
            incr number
            set line [string trim $line]
            if {$line eq ""} continue
            if {$section eq "end"} { error "line $number follows '<< end >>'" }
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                if {$section in {labels properties elements end}} continue
                if {[catch {layer $section} found]} { error "line $number: $found" }
                lassign $found class saved
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set values [lrange $words 1 end]
            set count [llength $values]
            switch -- [lindex $words 0] {
                magscale {
                    lassign $values numerator denominator
                    set ok [expr {$section eq "header" && $count == 2 && [integers $values]
                        && $numerator > 0 && $denominator > 0}]
                    if {$ok} { set scale_um [expr {0.01 * $numerator / $denominator}] }
                }
                timestamp { set ok [expr {$section in {header use} && $count == 1 && [integers $values]}] }
                rect - tri {
                    set ok [expr {$section ni {header use labels properties elements}
                        && [integers [lrange $values 0 3]]
                        && ($count == 4 || ($count == 5 && [lindex $words 0] eq "tri"
                            && [regexp {^[nsew]+$} [lindex $values 4]]))}]
                    if {$ok} {
                        lassign $values x0 y0 x1 y1
                        if {$x0 >= $x1 || $y0 >= $y1} { error "line $number is an empty or reversed shape" }
                        # a triangle stands as its bounding box
                        lappend paint [list $class $saved $x0 $y0 $x1 $y1]
                    }
                }
                use {
                    set ok [expr {$count >= 2 && $count <= 3}]
                    if {$ok} {
                        lappend uses [list [lindex $values 0] [lindex $values 2]]
                        set section use
                    }
                }
                array - transform { set ok [expr {$section eq "use" && $count == 6 && [integers $values]}] }
                box { set ok [expr {$section eq "use" && $count == 4 && [integers $values]}] }
                rlabel - flabel - label - port { set ok [expr {$section eq "labels"}] }
                string { set ok [expr {$section eq "properties"}] }
                default { set ok [expr {$section eq "elements"}] }
            }
            if {!$ok} { error "line $number is not understood: '$line'" }
        }
        if {$section ne "end"} { error "no '<< end >>' line, the file is cut short" }
        return [dict create scale_um $scale_um paint $paint uses $uses]
    }

    # Magic tries the folder on the use line (from the parent's folder) first, then its search path.
    proc locate {cell where parent folders} {
        set tries {}
        if {$where ne ""} {
            if {![catch {subst -nocommands -nobackslashes [regsub -all {\$\{?(\w+)\}?} $where {$::env(\1)}]} where]} {
                lappend tries [file join [file dirname $parent] $where $cell.mag]
            }
        }
        foreach folder $folders { lappend tries [file join $folder $cell.mag] }
        foreach try $tries { if {[file isfile $try]} { return [file normalize $try] } }
        return ""
    }

    # every cell of the hierarchy, by name, with its parsed layout
    proc hierarchy {path folders} {
        set top [file rootname [file tail $path]]
        set layouts [dict create $top [parse [read_layout $path]]]
        set files [dict create $top $path]
        set queue [list $top]
        while {[llength $queue]} {
            set queue [lassign $queue cell]
            foreach use [dict get $layouts $cell uses] {
                lassign $use child where
                if {[dict exists $layouts $child]} continue
                set found [locate $child $where [dict get $files $cell] $folders]
                if {$found eq ""} { error "subcell $child (used in $cell) is not found" }
                if {[catch {parse [read_layout $found]} layout]} { error "subcell $child: $layout" }
                dict set layouts $child $layout
                dict set files $child $found
                lappend queue $child
            }
        }
        return $layouts
    }

    # Rectangles of one layer that share an edge or an area are one shape; a corner alone does not join.
    proc shapes {paint} {
        set count [llength $paint]
        set group {}
        for {set i 0} {$i < $count} {incr i} { lappend group $i }
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $paint $i] class layer ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $paint $j] class other bx0 by0 bx1 by1
                if {$other ne $layer} continue
                set wide [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set high [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$wide < 0 || $high < 0 || ($wide == 0 && $high == 0)} continue
                set from [lindex $group $j]
                set to [lindex $group $i]
                if {$from == $to} continue
                foreach k [lsearch -all $group $from] { lset group $k $to }
            }
        }
        set corners [dict create]
        foreach rect $paint id $group {
            lassign $rect class layer x0 y0
            if {[dict exists $corners $id]} {
                lassign [dict get $corners $id] layer left bottom
                set x0 [expr {min($x0, $left)}]
                set y0 [expr {min($y0, $bottom)}]
            }
            dict set corners $id [list $layer $x0 $y0]
        }
        return [dict values $corners]
    }

    proc by_place {a b} {
        lassign $a layer_a xa ya
        lassign $b layer_b xb yb
        if {$xa != $xb} { return [expr {$xa < $xb ? -1 : 1}] }
        if {$ya != $yb} { return [expr {$ya < $yb ? -1 : 1}] }
        return [string compare $layer_a $layer_b]
    }

    # A subcell is a primitive when its own top holds a device; a subcell without one must be built from them.
    proc subcell_misses {cell layouts {seen {}}} {
        set misses {}
        foreach child [lsort -unique [lmap use [dict get $layouts $cell uses] { lindex $use 0 }]] {
            if {$child in $seen} continue
            lappend seen $child
            set layout [dict get $layouts $child]
            if {[lsearch -index 0 [dict get $layout paint] device] >= 0} continue
            if {![llength [dict get $layout uses]]} {
                lappend misses "primcheck: subcell $child of $cell is not a primitive (no device and no subcell)"
                continue
            }
            lappend misses {*}[subcell_misses $child $layouts $seen]
        }
        return $misses
    }

    proc judge {cell layouts} {
        set layout [dict get $layouts $cell]
        set devices [lmap rect [dict get $layout paint] {
            if {[lindex $rect 0] ne "device"} continue
            set rect
        }]
        set lines {}
        foreach shape [lsort -command [namespace current]::by_place [shapes $devices]] {
            lassign $shape layer x y
            set scale_um [dict get $layout scale_um]
            lappend lines [format "primcheck: device layer %s painted in the top cell of %s at (%.3f, %.3f) um" \
                $layer $cell [expr {$x * $scale_um}] [expr {$y * $scale_um}]]
        }
        set uses [llength [dict get $layout uses]]
        if {!$uses} { lappend lines "primcheck: $cell has no subcell and is not built from primitives" }
        lappend lines {*}[subcell_misses $cell $layouts]
        if {[llength $lines]} { return [list 1 {*}$lines] }
        return [list 0 "primcheck: $cell passed ($uses subcells)"]
    }

    proc run {given} {
        set path [file normalize $given]
        set cell [file rootname [file tail $path]]
        if {[file extension $path] ne ".mag"} { return [list 2 "primcheck: cannot read $given: not a .mag file"] }

        ::magic::drc off
        ::magic::addpath [file dirname $path]
        if {[catch {hierarchy $path [::magic::path search]} layouts]} {
            return [list 2 "primcheck: cannot read $given: $layouts"]
        }

        # Magic must find the same cells
        ::magic::load [file rootname $path]
        foreach name [::magic::cellname list allcells] {
            if {"not-found" in [::magic::cellname flags $name]} {
                return [list 2 "primcheck: cannot read $given: Magic did not find subcell $name"]
            }
        }
        return [judge $cell $layouts]
    }

    proc main {} {
        if {![info exists ::env(MAG)] || $::env(MAG) eq ""} {
            puts "primcheck: cannot read the layout: MAG is not set"
            return 2
        }
        set result [run $::env(MAG)]
        puts [join [lrange $result 1 end] \n]
        return [lindex $result 0]
    }
}

# Magic ends a batch script that stops on an error with status 0, so every error is caught here.
if {![info exists ::primcheck::library]} {
    if {[catch {primcheck::main} status]} {
        puts "primcheck: failed: $status"
        exit 2
    }
    exit $status
}
