# codecheck.tcl: turns the lane's waveforms into codes and judges them.
# Product code of the dibulk benches (convert, sine, wakeup). Every reader fails loudly: a missing file, a
# missing column, a field that is not a number, or too few samples raise an error, never a zero.
#
# The lane's output convention: d[5:0] is offset binary, d5 the MSB;
# ideal code = 32 + floor((vinp - vinn) / LSB), clipped to 0..63. The clock's falling edge samples; the code of
# a sample is in the output register from the next rising edge until the one after.
namespace eval codecheck {}

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set: a header line of column
# names, then rows of numbers. Returns a dict: column name -> list of values.
proc codecheck::read_table {path} {
    if {![file readable $path]} { error "codecheck: no data file $path" }
    set f [open $path]; set text [read $f]; close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} { error "codecheck: $path has fewer than two rows of data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    foreach name $names { dict set cols $name {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $n} { error "codecheck: $path line $lineno has [llength $fields] fields, not $n" }
        foreach name $names v $fields {
            if {![string is double -strict $v]} { error "codecheck: $path line $lineno: '$v' is not a number" }
            dict lappend cols $name $v
        }
    }
    return $cols
}

# The column of a table, by name (ngspice may write v(x) as v(x) or x).
proc codecheck::column {cols name} {
    foreach key [list $name "v($name)" [string tolower $name] "v([string tolower $name])"] {
        if {[dict exists $cols $key]} { return [dict get $cols $key] }
    }
    error "codecheck: no column $name (columns: [dict keys $cols])"
}

# Times at which v crosses thr, going in direction dir (rise or fall), linearly interpolated.
proc codecheck::crossings {t v thr dir} {
    if {$dir ni {rise fall}} { error "codecheck: direction must be rise or fall, not $dir" }
    set res {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {($dir eq "rise" && $v0 < $thr && $v1 >= $thr) || ($dir eq "fall" && $v0 > $thr && $v1 <= $thr)} {
            lappend res [expr {$t0 + ($thr - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $res
}

# The edges of a logic signal v over times t: a list of its falling crossings, its rising crossings and the
# middle of its swing, the threshold of both. A signal that swings less than 0.5 V is an error, with WHY.
proc codecheck::edges {t v why} {
    set vmax [tcl::mathfunc::max {*}$v]; set vmin [tcl::mathfunc::min {*}$v]
    if {$vmax - $vmin < 0.5} { error "codecheck: $why" }
    set mid [expr {($vmax + $vmin) / 2.0}]
    return [list [codecheck::crossings $t $v $mid fall] [codecheck::crossings $t $v $mid rise] $mid]
}

# Value of v at time x, linearly interpolated; an error outside the record.
proc codecheck::value_at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "codecheck: time $x lies outside the record" }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set va [lindex $v $lo]; set vb [lindex $v $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# The ideal code of a differential input vdiff (V) for an LSB (V).
proc codecheck::ideal_code {vdiff lsb} {
    if {$lsb <= 0} { error "codecheck: LSB must be positive" }
    set c [expr {32 + int(floor($vdiff / double($lsb)))}]
    return [expr {$c < 0 ? 0 : ($c > 63 ? 63 : $c)}]
}

# The code on d5..d0 at time x, each bit judged against thr.
proc codecheck::code_at {cols x thr} {
    set t [codecheck::column $cols time]
    set code 0
    foreach b {5 4 3 2 1 0} {
        set v [codecheck::value_at $t [codecheck::column $cols d$b] $x]
        set code [expr {($code << 1) | ($v > $thr ? 1 : 0)}]
    }
    return $code
}

# The conversions in a lane record: a list of {sample_time vdiff code ready_time}, one for each falling clock
# edge whose
# code can be read (at the middle of the next track phase, or 1 ns after the next rising edge when no later
# falling edge is recorded). vdiff = v(vinp) - v(vinn) at the sampling instant; ready_time is the rising edge
# at which the output register takes the code.
proc codecheck::conversions {cols} {
    set t [codecheck::column $cols time]
    set clk [codecheck::column $cols clk]
    lassign [codecheck::edges $t $clk "the clock does not toggle"] falls rises thr
    set vp [codecheck::column $cols vinp]; set vn [codecheck::column $cols vinn]
    set res {}
    foreach tf $falls {
        set tr {}
        foreach r $rises { if {$r > $tf} { set tr $r; break } }
        if {$tr eq ""} { break }
        set tn {}
        foreach f $falls { if {$f > $tr} { set tn $f; break } }
        set tread [expr {$tn eq "" ? $tr + 1e-9 : ($tr + $tn) / 2.0}]
        if {$tread > [lindex $t end]} { break }
        set vd [expr {[codecheck::value_at $t $vp $tf] - [codecheck::value_at $t $vn $tf]}]
        lappend res [list $tf $vd [codecheck::code_at $cols $tread $thr] $tr]
    }
    return $res
}

# Judges a staircase: the last n conversions. Returns a dict with missing_codes (codes 0..63 that never
# appear) and max_error_lsb (the largest |code - ideal code|).
proc codecheck::staircase {convs n lsb} {
    if {[llength $convs] < $n} { error "codecheck: [llength $convs] conversions recorded, $n needed" }
    set seen {}
    set worst 0
    foreach c [lrange $convs end-[expr {$n - 1}] end] {
        lassign $c ts vd code
        dict set seen $code 1
        set err [expr {abs($code - [codecheck::ideal_code $vd $lsb])}]
        if {$err > $worst} { set worst $err }
    }
    set missing 0
    for {set k 0} {$k < 64} {incr k} { if {![dict exists $seen $k]} { incr missing } }
    return [dict create missing_codes $missing max_error_lsb $worst]
}

# Wake-up time: from the fall of pd, the later of
#  - the moment the first code is ready after which every code stays within 1 LSB of the settled code (the
#    last one recorded), and
#  - the moment every well in wells has come within half a step of its settled voltage and stays there.
# A well is judged as the comparators see it: at each sampling instant (falling clock edge), so the short
# kick that a decision gives a well through its junctions is not taken for a slow settling. Its settled
# voltage is its value at the last sampling instant; the step is |v(tap_a) - v(tap_b)| at the end.
# Returns a dict: t_first_ns, t_codes_ns, t_wells_ns, settled_code.
proc codecheck::wakeup {cols wells tap_a tap_b} {
    set t [codecheck::column $cols time]
    set pd [codecheck::column $cols pd]
    set tpd [lindex [lindex [codecheck::edges $t $pd "pd does not fall"] 0] 0]
    set convs {}
    foreach c [codecheck::conversions $cols] { if {[lindex $c 0] > $tpd} { lappend convs $c } }
    if {[llength $convs] < 10} { error "codecheck: [llength $convs] conversions after pd falls, 10 needed" }
    set settled [lindex $convs end 2]
    # the first conversion from which on every code is within 1 LSB of the settled one
    set first [llength $convs]
    for {set i [expr {[llength $convs] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $convs $i 2] - $settled) > 1} { break }
        set first $i
    }
    set t_codes [lindex $convs $first 3]
    set half [expr {abs([lindex [codecheck::column $cols $tap_a] end] - [lindex [codecheck::column $cols $tap_b] end]) / 2.0}]
    if {$half <= 0} { error "codecheck: the string's step is zero" }
    # sampling instants after pd falls
    set instants {}
    foreach c $convs { lappend instants [lindex $c 0] }
    set t_wells [lindex $instants 0]
    foreach w $wells {
        set v [codecheck::column $cols $w]
        set vals {}
        foreach ti $instants { lappend vals [codecheck::value_at $t $v $ti] }
        set final [lindex $vals end]
        # the first instant from which on the well stays within half a step
        for {set i [expr {[llength $vals] - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $vals $i] - $final) > $half} { break }
        }
        set j [expr {$i + 1}]
        # settled means held for the last five instants at least; less is no evidence
        if {$j > [llength $instants] - 5} { error "codecheck: well $w has not settled by the end of the record" }
        set tw [lindex $instants $j]
        if {$tw > $t_wells} { set t_wells $tw }
    }
    set tf [expr {max($t_codes, $t_wells)}]
    return [dict create t_first_ns [expr {($tf - $tpd) * 1e9}] t_codes_ns [expr {($t_codes - $tpd) * 1e9}] \
                t_wells_ns [expr {($t_wells - $tpd) * 1e9}] settled_code $settled]
}

# The rows of a table whose time lies in [t0, t1]; an error if fewer than three remain.
proc codecheck::slice {cols t0 t1} {
    set t [codecheck::column $cols time]
    set keep {}
    set i 0
    foreach x $t { if {$x >= $t0 && $x <= $t1} { lappend keep $i }; incr i }
    if {[llength $keep] < 3} { error "codecheck: fewer than three rows between $t0 and $t1" }
    set a [lindex $keep 0]; set b [lindex $keep end]
    set res {}
    dict for {name vals} $cols { dict set res $name [lrange $vals $a $b] }
    return $res
}

# Every wake-up of a record in which pd falls more than once: the record is cut at each rise of pd, so each
# window holds one fall, and each window is judged by codecheck::wakeup. The phase of a release is the clock's
# level at the fall of pd: high is track, low is conversion. Returns a list, in time order, of dicts as
# codecheck::wakeup gives them with two more keys: t_release_ns and phase (track or conversion).
proc codecheck::wakeups {cols wells tap_a tap_b} {
    set t [codecheck::column $cols time]
    set pd [codecheck::column $cols pd]
    set clk [codecheck::column $cols clk]
    lassign [codecheck::edges $t $pd "pd does not fall"] falls rises
    lassign [codecheck::edges $t $clk "the clock does not toggle"] - - cmid
    set res {}
    set start [lindex $t 0]
    foreach tf $falls {
        set end [lindex $t end]
        foreach r $rises { if {$r > $tf} { set end $r; break } }
        set w [codecheck::wakeup [codecheck::slice $cols $start $end] $wells $tap_a $tap_b]
        set phase [expr {[codecheck::value_at $t $clk $tf] > $cmid ? "track" : "conversion"}]
        dict set w t_release_ns [expr {$tf * 1e9}]
        dict set w phase $phase
        lappend res $w
        set start $end
    }
    return $res
}
