namespace eval sizing::spice {
    # Writes TEXT into DIR as NAME.sp, runs ngspice on one thread in DIR (it leaves a BSIM4 check file in its
    # working folder), and returns the figures printed as `name_unit = number`. Each of WANTED must be there.
    proc simulate {text dir name wanted} {
        set dir [file normalize $dir]
        file mkdir $dir
        set path [file join $dir $name.sp]
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
        set here [pwd]
        cd $dir
        set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1} out]
        cd $here
        set fh [open [file join $dir $name.log] w]; puts -nonewline $fh $out; close $fh
        if {[regexp -line -nocase {^.*(\merror\M|aborted|timestep too small|segmentation|core dumped).*$} $out line]} {
            error "spice: ngspice on $name: [string trim $line]"
        }
        if {$rc} { error "spice: ngspice on $name ended with an error: [string range $out end-300 end]" }
        set figures {}
        foreach line [split $out \n] {
            if {[regexp {^\s*(\w+_\w+) = (.*?)\s*$} $line -> key value]} { dict set figures $key $value }
        }
        foreach key $wanted {
            if {![dict exists $figures $key]} { error "spice: ngspice on $name printed no $key" }
            if {![string is double -strict [dict get $figures $key]]} {
                error "spice: $key = '[dict get $figures $key]' from $name is not a number"
            }
        }
        return $figures
    }
}
