# netcount.tcl: counts the MOSFETs of a subcircuit through its hierarchy, from SPICE files (the lane is held
# to 900 MOSFETs so that a 128-conversion run fits its CPU budget, DR8). Product code of the project with tests
# in tests/netcount.test. A subcircuit that is instantiated but not defined in the files read is an error,
# unless it is a kit device (sky130_fd_pr__*), so a count is never short for want of a file.
namespace eval netcount {}

# Reads SPICE files; returns a dict: subckt name -> list of {instance_kind master} for its X lines.
proc netcount::load {files} {
    set defs {}
    foreach path $files {
        if {![file readable $path]} { error "netcount: cannot read $path" }
        set f [open $path]; set text [read $f]; close $f
        # join continuation lines
        regsub -all {\n\+} $text { } text
        set cur ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            # quoted parameter expressions may hold spaces: drop them before splitting
            regsub -all {'[^']*'} $line {''} line
            regsub -all {"[^"]*"} $line {""} line
            set words [regexp -all -inline {\S+} $line]
            set w0 [string tolower [lindex $words 0]]
            if {$w0 eq ".subckt"} {
                set cur [lindex $words 1]
                dict set defs $cur {}
            } elseif {$w0 eq ".ends"} {
                set cur ""
            } elseif {$cur ne "" && [string match -nocase x* $w0]} {
                # the master is the last word that is not a parameter assignment
                set master ""
                foreach w [lrange $words 1 end] { if {[string first = $w] < 0} { set master $w } }
                dict lappend defs $cur $master
            }
        }
    }
    return $defs
}

# MOSFETs under top: kit devices whose name holds 'fet', counted through every level.
proc netcount::mosfets {defs top} {
    if {![dict exists $defs $top]} { error "netcount: subcircuit $top is not defined" }
    set n 0
    foreach m [dict get $defs $top] {
        if {[string match sky130_fd_pr__* $m]} {
            if {[string match *fet* $m]} { incr n }
        } elseif {[dict exists $defs $m]} {
            incr n [netcount::mosfets $defs $m]
        } else {
            error "netcount: $top uses $m, which no file read defines"
        }
    }
    return $n
}
