if {[catch {
    source [file join [file dirname [file normalize [info script]]] drawing.tcl]

    proc ring {layer x0 y0 x1 y1 width} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 [expr {$y0 + $width}] [expr {$x0 + $width}] [expr {$y1 - $width}]
        rect $layer [expr {$x1 - $width}] [expr {$y0 + $width}] $x1 [expr {$y1 - $width}]
    }

    # channel 0.15 x 0.42 um with its diffusion either side
    proc fet {channel diff x y} {
        rect $diff [expr {$x - 0.4}] $y $x [expr {$y + 0.42}]
        rect $channel $x $y [expr {$x + 0.15}] [expr {$y + 0.42}]
        rect $diff [expr {$x + 0.15}] $y [expr {$x + 0.55}] [expr {$y + 0.42}]
    }

    # P+ ring of 0.3 um from (0, 0) to (3, 3) um, its bottom side contacted
    proc pring {} {
        ring psubdiff 0 0 3 3 0.3
        rect psubdiffcont 0.5 0.065 2.5 0.235
    }

    start ringcase_closed
    pring
    fet nfetlvt ndiff 1.4 1.2
    finish ringcase_closed

    # top side cut one grid wide
    start ringcase_gap
    ring psubdiff 0 0 3 3 0.3
    ::magic::box values 1.5um 2.7um 1.505um 3um
    ::magic::erase psubdiff
    fet nfetlvt ndiff 1.4 1.2
    finish ringcase_gap

    # a gap in the left side bridged by the contact alone
    start ringcase_contact
    ring psubdiff 0 0 3 3 0.3
    ::magic::box values 0um 1um 0.3um 1.17um
    ::magic::erase psubdiff
    rect psubdiffcont 0 1 0.3 1.17
    fet nfetlvt ndiff 1.4 1.2
    finish ringcase_contact

    start ringcase_inner_abut
    pring
    rect nfetlvt 0.3 1.2 0.45 1.62
    finish ringcase_inner_abut

    start ringcase_outer_abut
    pring
    rect nfetlvt 3.0 1.2 3.15 1.62
    finish ringcase_outer_abut

    start ringcase_outer_grid
    pring
    rect nfetlvt 3.005 1.2 3.155 1.62
    finish ringcase_outer_grid

    # the channel painted across the right side replaces the tap under it
    start ringcase_straddle
    pring
    rect nfetlvt 2.6 1.2 3.1 1.62
    finish ringcase_straddle

    # the left side meets the bottom side at one corner only
    start ringcase_corner
    rect psubdiff 0 0.3 0.3 3
    rect psubdiff 0.3 2.7 3 3
    rect psubdiff 2.7 0 3 2.7
    rect psubdiff 0.3 0 2.7 0.3
    fet nfetlvt ndiff 1.4 1.2
    finish ringcase_corner

    # two unringed nfets drawn in both orders, then with their places swapped
    start ringcase_two_ab
    fet nfetlvt ndiff 2.0 1.0
    fet nfet ndiff 1.0 2.0
    finish ringcase_two_ab

    start ringcase_two_ba
    fet nfet ndiff 1.0 2.0
    fet nfetlvt ndiff 2.0 1.0
    finish ringcase_two_ba

    start ringcase_two_swapped
    fet nfet ndiff 2.0 1.0
    fet nfetlvt ndiff 1.0 2.0
    finish ringcase_two_swapped

    start ringcase_pfet_pring
    rect nwell -0.5 -0.5 3.5 3.5
    pring
    fet pfetlvt pdiff 1.4 1.2
    finish ringcase_pfet_pring

    start ringcase_pfet_nring
    rect nwell -0.5 -0.5 3.5 3.5
    ring nsubdiff 0 0 3 3 0.3
    rect nsubdiffcont 0.5 0.065 2.5 0.235
    fet pfetlvt pdiff 1.4 1.2
    finish ringcase_pfet_nring

    # a closed tap loop 0.3 um wide with a contact along its bottom side
    proc loop {tap contact x0 y0 x1 y1} {
        ring $tap $x0 $y0 $x1 $y1 0.3
        rect $contact [expr {$x0 + 0.5}] [expr {$y0 + 0.065}] [expr {$x1 - 0.5}] [expr {$y0 + 0.235}]
    }

    # one outer P+ ring round an nfet in its own P+ ring and a pfet in its own N+ ring and n-well
    proc block {inner} {
        loop psubdiff psubdiffcont 0 0 10 5
        if {$inner} { loop psubdiff psubdiffcont 1 1 4.5 4 }
        fet nfetlvt ndiff 2.5 2.3
        rect nwell 5.2 0.6 9.6 4.4
        loop nsubdiff nsubdiffcont 5.5 1 9.3 4
        fet pfetlvt pdiff 7.2 2.3
    }

    start ringcase_inner_kept
    block 1
    finish ringcase_inner_kept

    start ringcase_inner_deleted
    block 0
    finish ringcase_inner_deleted

    start ringcase_pring_in_nring
    rect nwell -0.5 -0.5 6.5 6.5
    loop nsubdiff nsubdiffcont 0 0 6 6
    loop psubdiff psubdiffcont 1.5 1.5 4.5 4.5
    fet nfetlvt ndiff 2.9 2.8
    finish ringcase_pring_in_nring

    start ringcase_nring_in_pring
    loop psubdiff psubdiffcont 0 0 6 6
    rect nwell 1 1 5 5
    loop nsubdiff nsubdiffcont 1.5 1.5 4.5 4.5
    fet nfetlvt ndiff 2.9 2.8
    finish ringcase_nring_in_pring

    start ringcase_nested_prings
    loop psubdiff psubdiffcont 0 0 6 6
    loop psubdiff psubdiffcont 1.5 1.5 4.5 4.5
    fet nfetlvt ndiff 2.9 2.8
    finish ringcase_nested_prings

    # a pfet in its n-well but in no N+ ring of its own, beside the nfet
    start ringcase_mixed
    loop psubdiff psubdiffcont 0 0 8 4
    fet nfetlvt ndiff 1.5 1.8
    rect nwell 4 1 7 3
    fet pfetlvt pdiff 5.2 1.8
    finish ringcase_mixed

    # tub of 8 x 8 um, its n-well ring 1.4 um wide over the edge, an nfet in the isolated p-well
    proc tub {} {
        rect dnwell 0 0 8 8
        ring nwell -0.4 -0.4 8.4 8.4 1.4
        fet nfetlvt ndiff 3.5 3.5
        rect psubdiff 2.5 5 5.5 5.3
    }

    start ringcase_tub_open
    tub
    finish ringcase_tub_open

    start ringcase_tub_ringed
    tub
    ring nsubdiff 0.1 0.1 7.9 7.9 0.4
    finish ringcase_tub_ringed

    start ringcase_tub_gap
    tub
    ring nsubdiff 0.1 0.1 7.9 7.9 0.4
    ::magic::box values 4um 7.5um 4.005um 7.9um
    ::magic::erase nsubdiff
    finish ringcase_tub_gap

    # the device in a subcell, the ring in the parent
    start ringcase_child
    fet nfetlvt ndiff 0.4 0
    finish ringcase_child

    start ringcase_parent
    pring
    ::magic::box values 1um 1.2um 1um 1.2um
    ::magic::getcell ringcase_child
    finish ringcase_parent

    start ringcase_parent_gap
    pring
    ::magic::box values 1.5um 2.7um 1.505um 3um
    ::magic::erase psubdiff
    ::magic::box values 1um 1.2um 1um 1.2um
    ::magic::getcell ringcase_child
    finish ringcase_parent_gap

    # a ring round a subcell holding one device
    proc parent {name child} {
        start $child
        fet nfetlvt ndiff 0.4 0
        finish $child
        start $name
        pring
        ::magic::box values 1um 1.2um 1um 1.2um
        ::magic::getcell $child
        finish $name
    }

    # subcell file removed
    parent ringcase_orphan ringcase_gone
    file delete [file join $out ringcase_gone.mag]

    # subcell file without its last line
    parent ringcase_broken ringcase_spoilt
    set spoilt [file join $out ringcase_spoilt.mag]
    set fh [open $spoilt]; set text [read $fh]; close $fh
    set fh [open $spoilt w]; puts -nonewline $fh [string map [list "<< end >>\n" ""] $text]; close $fh

    start ringcase_metal
    rect m1 0 0 2 2
    finish ringcase_metal
} err]} {
    puts stderr "ringcases.tcl: $err\n$::errorInfo"
    exit 1
}
exit 0
