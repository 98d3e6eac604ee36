# modelparams.tcl: the lane model's parameters from the model bench's block simulations, and the parameter file.
# Every reader fails loudly: an ngspice error, a missing or repeated figure, a field that is not a number or a
# value that the circuit cannot give raises an error, never a default.
namespace eval modelparams {
    variable lsb 0.01875
    variable groups {5 4 3 2 1 0}
    variable boltzmann 1.380649e-23

    # residual after the power-on calibration
    variable calibration_seed_base 5100
    variable calibration_samples 20
    variable residual_limit_mv 3.0
}

# A SPICE number with an optional scale suffix (16f, 9.245, 1.5e-15, 2meg).
proc modelparams::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text - mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} { return [expr {$mantissa * $scale}] }
    }
    error "'$text' has an unknown scale"
}

# Figures that a deck prints as "PREFIX: NAME = VALUE" (NAME may hold a space, as in "1 fired_5"). Returns a
# dict NAME -> value. Fails on an ngspice error, a marked line that does not parse, a value that is not a
# number and a name given twice.
proc modelparams::figures {text prefix} {
    set errors {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small|doAnalyses:|failed!}
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp $errors $line]} { error "ngspice: [string trim $line]" }
        if {![string match "$prefix: *" $line]} continue
        if {![regexp "^${prefix}: (\[^=\]+?) = (\\S+)\\s*\$" $line - name value]} {
            error "$prefix: garbled line '$line'"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "$prefix: $name is '$value', not a number"
        }
        if {[dict exists $found $name]} { error "$prefix: $name given twice" }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# The figures NAMES of a dict from modelparams::figures, in order; a missing one is an error.
proc modelparams::pick {found prefix names} {
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} { error "$prefix: no figure '$name' (run cut short?)" }
        lappend values [dict get $found $name]
    }
    return $values
}

# The CDAC's groups from its netlist: the unit MIM capacitors between top and each bottom plate bp5 .. bp0, and
# the plain capacitors from the plates to avss (estimated wire loads). Returns a dict with units (group ->
# count, groups 5 .. 0), unit_w, unit_l, bottom_ff (group -> fF) and top_wire_ff.
proc modelparams::cdac_groups {netlist} {
    variable groups
    set text "\n[regsub -all {\n\+} $netlist " "]"
    set start [lindex [regexp -nocase -indices -inline {\n\.subckt\s+dibulk_cdac\s} $text] 0 0]
    if {$start eq ""} { error "no subcircuit dibulk_cdac in the netlist" }
    set end [lindex [regexp -nocase -indices -start [expr {$start + 1}] -inline {\n\.ends} $text] 0 0]
    if {$end eq ""} { error "subcircuit dibulk_cdac has no .ends" }
    set lines [split [string range $text [expr {$start + 1}] [expr {$end - 1}]] "\n"]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    set body [join [lrange $lines 1 end] "\n"]
    foreach port [concat top [lmap g $groups {set x bp$g}]] {
        if {$port ni $ports} { error "dibulk_cdac has no port $port" }
    }
    set units [dict create]
    set bottom [dict create]
    foreach g $groups { dict set units $g 0; dict set bottom $g 0.0 }
    set top_wire 0.0
    set size {}
    foreach line [split $body "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [string match {\**} [lindex $fields 0]]} continue
        lassign $fields name a b
        set nodes [list [string tolower $a] [string tolower $b]]
        if {[string match -nocase x* $name] && [string match -nocase *cap_mim_m3_1 [lindex $fields 3]]} {
            set other [lindex $nodes [expr {[lindex $nodes 0] eq "top" ? 1 : 0}]]
            if {"top" ni $nodes || ![regexp {^bp([0-5])$} $other - g]} {
                error "unit capacitor $name joins $a and $b, not top and a bottom plate"
            }
            set params [dict create w {} l {} mf 1 m 1]
            foreach field [lrange $fields 4 end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $field - key value]} {
                    dict set params [string tolower $key] [spice_number $value]
                }
            }
            if {[dict get $params w] eq "" || [dict get $params l] eq ""} { error "unit capacitor $name has no W or L" }
            set this [list [dict get $params w] [dict get $params l]]
            if {$size eq ""} { set size $this }
            if {$this ne $size} { error "unit capacitor $name is [join $this x] um, the others [join $size x] um" }
            set count [expr {[dict get $params mf] * [dict get $params m]}]
            if {$count != int($count) || $count < 1} { error "unit capacitor $name has multiplier $count" }
            dict incr units $g [expr {int($count)}]
        } elseif {[string match -nocase c* $name] && [llength $fields] >= 4} {
            set value [spice_number [lindex $fields 3]]
            foreach field [lrange $fields 4 end] {
                if {[regexp -nocase {^m=(\S+)$} $field - m]} { set value [expr {$value * [spice_number $m]}] }
            }
            if {"avss" ni $nodes} continue
            set other [lindex $nodes [expr {[lindex $nodes 0] eq "avss" ? 1 : 0}]]
            if {$other eq "top"} {
                set top_wire [expr {$top_wire + $value * 1e15}]
            } elseif {[regexp {^bp([0-5])$} $other - g]} {
                dict set bottom $g [expr {[dict get $bottom $g] + $value * 1e15}]
            }
        }
    }
    if {$size eq ""} { error "dibulk_cdac holds no unit capacitor" }
    foreach g $groups {
        if {[dict get $units $g] == 0} { error "group bp$g of dibulk_cdac holds no unit capacitor" }
    }
    return [dict create units $units unit_w [lindex $size 0] unit_l [lindex $size 1] bottom_ff $bottom \
        top_wire_ff $top_wire]
}

# The DAC from the CDAC's groups, the unit's capacitance at the corner and the 16-unit step that the front end
# measured at the comparator (V, differential, for a reference difference VREF_V). The step gives the total
# capacitance of a top plate, so the top plate's parasitic is what the array does not hold. Returns a dict:
# group_ff (groups 5 .. 0), array_ff, total_ff, top_ff, alpha.
proc modelparams::dac {cdac unit_ff step_v vref_v} {
    variable groups
    if {$unit_ff <= 0} { error "unit capacitance $unit_ff fF is not positive" }
    if {$step_v <= 0 || $vref_v <= 0} { error "16-unit step $step_v V for references $vref_v V apart: not a step down" }
    set group_ff {}
    foreach g $groups { lappend group_ff [expr {[dict get $cdac units $g] * $unit_ff}] }
    set array 0.0
    foreach c $group_ff { set array [expr {$array + $c}] }
    set total [expr {$vref_v * [lindex $group_ff 0] / $step_v}]
    set top [expr {$total - $array}]
    if {$top < 0} { error "the 16-unit step of $step_v V needs less capacitance ($total fF) than the array holds ($array fF)" }
    return [dict create group_ff $group_ff array_ff $array total_ff $total top_ff $top alpha [expr {$array / $total}]]
}

# Solves A x = b (a list of rows) by Gaussian elimination with partial pivoting.
proc modelparams::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset a $i [concat [lindex $a $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $a $pivot $c]) < 1e-15} { error "singular system" }
        set row [lindex $a $pivot]; lset a $pivot [lindex $a $c]; lset a $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            for {set k $c} {$k <= $n} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $f * [lindex $a $c $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}] }
    return $x
}

# The sampler's polynomial: the held difference at the comparator over alpha, against the input difference, at
# four inputs (V). Returns c0 .. c3.
proc modelparams::sampler_poly {inputs helds alpha} {
    if {[llength $inputs] != 4 || [llength $helds] != 4} { error "the sampler's polynomial takes four points" }
    if {$alpha <= 0} { error "alpha $alpha is not positive" }
    set rows {}
    foreach x $inputs { lappend rows [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]] }
    if {[catch {solve $rows [lmap y $helds {expr {$y / $alpha}}]} c]} {
        error "the sampler's inputs [join $inputs {, }] V do not fix a cubic"
    }
    return $c
}

# The signed kick of one decision (mV at the comparator): the held difference before the comparator's clock
# and after its reset. The decision read from its latch must be the input's sign.
proc modelparams::kick_mv {held reset latch vdd expected} {
    set q [expr {$latch > $vdd / 2 ? 1 : 0}]
    if {$q != $expected} { error "comparator 5 decided q = $q where its input asked for q = $expected" }
    return [expr {1e3 * ($reset - $held)}]
}

# Well voltages of the trim DAC (V below avdd) from the wells deck: a dict code -> {wl wr}, codes -15 .. +15.
proc modelparams::wells {found} {
    set wells [dict create]
    for {set v -15} {$v <= 15} {incr v} {
        dict set wells $v [pick $found wells [list "$v wl" "$v wr"]]
    }
    return $wells
}

# The trim curve: threshold against code, less the threshold at code 0, in mV, codes -15 .. +15. Each side's
# shift is a parabola through zero and two measured points {well_drop_v theta_shift_mv} (one comparator each,
# its own threshold at code 0 subtracted); a code's shift is that of its two wells' drops. The taps are graded
# against the body effect's curvature, so the parabola carries that curvature and the string's grading cancels it.
proc modelparams::trim_curve {wells left right} {
    foreach side {left right} {
        set points [set $side]
        if {[llength $points] != 2} { error "the $side well needs two measured points" }
        lassign $points p1 p2
        lassign $p1 x1 y1
        lassign $p2 x2 y2
        if {abs($x1) < 1e-3 || abs($x2) < 1e-3 || abs($x1 - $x2) < 1e-3} {
            error "the $side well's drops $x1 and $x2 V do not fix a parabola"
        }
        lassign [solve [list [list $x1 [expr {$x1 * $x1}]] [list $x2 [expr {$x2 * $x2}]]] [list $y1 $y2]] a b
        set coefficient($side) [list $a $b]
    }
    set curve {}
    for {set v -15} {$v <= 15} {incr v} {
        if {![dict exists $wells $v]} { error "no well voltages at code $v" }
        lassign [dict get $wells $v] dl dr
        set shift 0.0
        foreach side {left right} drop [list $dl $dr] {
            lassign $coefficient($side) a b
            set shift [expr {$shift + $a * $drop + $b * $drop * $drop}]
        }
        lappend curve $shift
    }
    set zero [lindex $curve 15]
    return [lmap x $curve {expr {$x - $zero}}]
}

# Bisection state of one comparator's threshold: {lo hi}, the invariant q(lo) = 0, q(hi) = 1.
proc modelparams::bisect {bracket q} {
    lassign $bracket lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    if {$q ni {0 1}} { error "decision '$q' is neither 0 nor 1" }
    return [expr {$q ? [list $lo $mid] : [list $mid $hi]}]
}

# A decision read from a comparator's outputs at the end of its evaluation: the higher output wins, and one of
# them must have left avss (at least a tenth of the supply), or the comparator did not run.
proc modelparams::decision {outp outn vdd} {
    foreach v [list $outp $outn $vdd] {
        if {![string is double -strict $v] || $v != $v} { error "decision from '$outp', '$outn' against '$vdd'" }
    }
    if {max($outp, $outn) < 0.1 * $vdd} { error "neither output rose ([format %.3f $outp], [format %.3f $outn] V)" }
    return [expr {$outp > $outn ? 1 : 0}]
}

# The decision-time table: MEASURED is a list of {overdrive_mv q time_ns}, the overdrive its magnitude, q the
# decision; every magnitude of MAGNITUDES must have both decisions. Returns {magnitudes q1_ns q0_ns}, each time
# the mean of the comparators measured there, magnitudes rising.
proc modelparams::decision_table {measured magnitudes} {
    set magnitudes [lsort -real $magnitudes]
    set q1 {}; set q0 {}
    foreach m $magnitudes {
        foreach q {1 0} {
            set times {}
            foreach point $measured {
                lassign $point v decided t
                if {abs($v - $m) <= 1e-9 * max(1.0, $m) && $decided == $q} {
                    if {![string is double -strict $t] || $t <= 0} { error "decision time '$t' at $m mV" }
                    lappend times $t
                }
            }
            if {[llength $times] == 0} { error "no decision q = $q measured at $m mV" }
            set mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
            lappend q$q $mean
        }
    }
    return [list $magnitudes $q1 $q0]
}

# The chain's figures (ns) from the chain deck: conversion 1 normal at 100 mV, conversion 2 with cal = 1 at
# 3.5 mV, where every comparator starts at once. Returns a dict: first_start (clk falling at the pin to
# comparator 5's clock), sensing (output at vdd/2 to the fired flag, the mean of every stage of both),
# fired_to_start_16, fired_to_start_8, fired_to_start_4, fired_to_start_2 and fired_to_start_1 (across each
# group's step: comparator k's fired flag to comparator k-1's clock in conversion 1, k = 5 .. 1),
# calibration_start (clk falling at the pin to each comparator's clock in conversion 2, comparators 0 .. 5),
# register (clk rising at the pin to clk_g rising, the output register's edge), last_fired (comparator 0's fired
# flag after clk_g falls in conversion 1), decision and decision_small (clock at vdd/2 to the winning output at
# vdd/2, the mean of the six stages of conversions 1 and 2) and clock_delay (clk falling at the pin to clk_g
# falling).
proc modelparams::chain {found} {
    set conversions {1 2}
    foreach n $conversions {
        lassign [pick $found chain [list "$n clk_fall" "$n clk_rise" "$n clkg_fall" "$n clkg_rise"]] \
            clk_fall($n) clk_rise($n) clkg_fall($n) clkg_rise($n)
        foreach k {5 4 3 2 1 0} {
            lassign [pick $found chain [list "$n clock_$k" "$n output_$k" "$n fired_$k"]] \
                clock($n,$k) output($n,$k) fired($n,$k)
            if {!($clock($n,$k) < $output($n,$k) && $output($n,$k) < $fired($n,$k))} {
                error "chain: stage $k of conversion $n is out of order"
            }
        }
    }

    # conversion 1: each stage after the one before
    set previous $clk_fall(1)
    foreach k {5 4 3 2 1 0} {
        if {$clock(1,$k) <= $previous} { error "chain: stage $k of conversion 1 is out of order" }
        set previous $fired(1,$k)
    }
    if {$fired(1,0) > $clk_rise(1)} { error "chain: conversion 1 ends after clk rises" }

    # conversion 2: every stage within the conversion phase
    foreach k {5 4 3 2 1 0} {
        if {$clock(2,$k) <= $clkg_fall(2)} { error "chain: stage $k of conversion 2 starts before clk_g falls" }
        if {$fired(2,$k) > $clk_rise(2)} { error "chain: stage $k of conversion 2 fires after clk rises" }
    }

    set ns 1e9
    set sensing 0.0
    foreach n $conversions {
        foreach k {5 4 3 2 1 0} { set sensing [expr {$sensing + $fired($n,$k) - $output($n,$k)}] }
    }
    foreach n $conversions {
        set decision($n) 0.0
        foreach k {5 4 3 2 1 0} { set decision($n) [expr {$decision($n) + $output($n,$k) - $clock($n,$k)}] }
    }
    return [dict create \
        first_start [expr {$ns * ($clock(1,5) - $clk_fall(1))}] \
        sensing [expr {$ns * $sensing / 12.0}] \
        fired_to_start_16 [expr {$ns * ($clock(1,4) - $fired(1,5))}] \
        fired_to_start_8 [expr {$ns * ($clock(1,3) - $fired(1,4))}] \
        fired_to_start_4 [expr {$ns * ($clock(1,2) - $fired(1,3))}] \
        fired_to_start_2 [expr {$ns * ($clock(1,1) - $fired(1,2))}] \
        fired_to_start_1 [expr {$ns * ($clock(1,0) - $fired(1,1))}] \
        calibration_start [lmap k {0 1 2 3 4 5} {expr {$ns * ($clock(2,$k) - $clk_fall(2))}}] \
        register [expr {$ns * ($clkg_rise(1) - $clk_rise(1))}] \
        last_fired [expr {$ns * ($fired(1,0) - $clkg_fall(1))}] \
        decision [expr {$ns * $decision(1) / 6.0}] \
        decision_small [expr {$ns * $decision(2) / 6.0}] \
        clock_delay [expr {$ns * ($clkg_fall(1) - $clk_fall(1))}]]
}

# Comparator 0's threshold in calibration from the neighbours deck, one side: SIDE 1 where comparators 5 .. 1
# decided q = 1, 0 where they decided q = 0. The deck's bisection is retraced from +-BRACKET (V) over STEPS steps:
# every step must give each comparator's decision from its latch and its fired flag between clk_g falling and
# the read, comparators 5 .. 1 on SIDE, and the difference that comparator 0's earlier decisions ask for.
# Returns {threshold_v neighbours}, neighbours the mean count of comparators 5 .. 1 whose fired flag came before
# comparator 0's over the second half of the steps, where comparator 0 is near its threshold. Near the
# threshold its fired flag moves by tens of picoseconds from step to step, past a neighbour's or not, so a
# single step's count would not do.
proc modelparams::neighbour_threshold {found side bracket steps vdd} {
    if {$side ni {0 1}} { error "side '$side' is neither 0 nor 1" }
    if {$steps < 2} { error "neighbours: a bisection of $steps steps has no second half" }
    set range [list [expr {-$bracket}] $bracket]
    set before 0
    set counted 0
    for {set step 1} {$step <= $steps} {incr step} {
        set prefix "$side $step"
        lassign [pick $found neighbours [list "$prefix vd" "$prefix clkg_fall" "$prefix read"]] vd clkg_fall read
        set mid [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
        # ngspice echoes six digits
        if {abs($vd - $mid) > 1e-4 * $bracket} {
            error "neighbours: step $step of side $side at [format %.4f [expr {$vd * 1e3}]] mV,\
                the bisection asks for [format %.4f [expr {$mid * 1e3}]] mV"
        }
        foreach k {5 4 3 2 1 0} {
            lassign [pick $found neighbours [list "$prefix q_$k" "$prefix qb_$k" "$prefix fired_$k"]] \
                latch latchb fired($k)
            if {[catch {decision $latch $latchb $vdd} q($k)]} {
                error "neighbours: comparator $k at step $step of side $side: $q($k)"
            }
            if {!($fired($k) > $clkg_fall && $fired($k) < $read)} {
                error "neighbours: comparator $k fired outside the conversion (step $step of side $side)"
            }
        }
        foreach k {5 4 3 2 1} {
            if {$q($k) != $side} {
                error "neighbours: comparator $k decided q = $q($k) at step $step of side $side"
            }
        }
        set range [bisect $range $q(0)]
        if {2 * $step > $steps} {
            foreach k {5 4 3 2 1} {
                if {$fired($k) < $fired(0)} { incr before }
            }
            incr counted
        }
    }
    return [list [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}] [expr {$before / double($counted)}]]
}

# The kick of one neighbour's decision on a comparator's threshold in calibration (mV, q = 1 raising it where
# positive), from comparator 0's {threshold_v neighbours} with the neighbours at q = 1 (UP) and at q = 0 (DOWN):
# the thresholds' difference over the decisions that came before comparator 0's in both.
proc modelparams::neighbour_kick {up down} {
    lassign $up theta_up count_up
    lassign $down theta_down count_down
    foreach value [list $theta_up $count_up $theta_down $count_down] {
        if {![string is double -strict $value] || $value != $value} { error "neighbour kick from '$up' and '$down'" }
    }
    if {$count_up + $count_down <= 0} { error "no neighbour fired before comparator 0" }
    return [expr {1e3 * ($theta_up - $theta_down) / ($count_up + $count_down)}]
}

# The decision-time table (as modelparams::decision_table gives it) levelled to the sequencer's own clock edge:
# the chain's decisions at two overdrives {mv ns} fix a shift at each, interpolated in ln v between them and
# held beyond them, and added to both decisions' times.
proc modelparams::level_table {table low high} {
    lassign $low low_mv low_ns
    lassign $high high_mv high_ns
    if {!($low_mv > 0 && $high_mv > $low_mv)} { error "levelling points at $low_mv and $high_mv mV" }
    lassign $table magnitudes q1 q0
    set shift_low [expr {$low_ns - [interpolate $magnitudes $q1 $low_mv]}]
    set shift_high [expr {$high_ns - [interpolate $magnitudes $q1 $high_mv]}]
    set shifts {}
    foreach m $magnitudes {
        set f [expr {(log($m) - log($low_mv)) / (log($high_mv) - log($low_mv))}]
        set f [expr {min(1.0, max(0.0, $f))}]
        lappend shifts [expr {$shift_low + $f * ($shift_high - $shift_low)}]
    }
    return [list $magnitudes [lmap t $q1 s $shifts {expr {$t + $s}}] [lmap t $q0 s $shifts {expr {$t + $s}}]]
}

# A table's value at V, linear in ln v between its points; V must lie within them.
proc modelparams::interpolate {magnitudes times v} {
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set a [lindex $magnitudes [expr {$i - 1}]]
        set b [lindex $magnitudes $i]
        if {$v >= $a && $v <= $b} {
            set f [expr {(log($v) - log($a)) / (log($b) - log($a))}]
            return [expr {[lindex $times [expr {$i - 1}]] + $f * ([lindex $times $i] - [lindex $times [expr {$i - 1}]])}]
        }
    }
    error "$v mV lies outside the table"
}

# kT/C of both top plates, differential at the comparator, in mV (an estimate).
proc modelparams::ktc_mv {total_ff temp_c} {
    variable boltzmann
    if {$total_ff <= 0} { error "top-plate capacitance $total_ff fF" }
    return [expr {1e3 * sqrt(2.0 * $boltzmann * ($temp_c + 273.15) / ($total_ff * 1e-15))}]
}

# A fixed draw of N offsets (mV) at SIGMA from a named seed, by Box-Muller on Tcl's own generator.
proc modelparams::draw_offsets {seed sigma n} {
    expr {srand($seed)}
    set draw {}
    while {[llength $draw] < $n} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend draw [expr {$sigma * $r * cos(6.283185307179586 * $u2)}]
        if {[llength $draw] < $n} { lappend draw [expr {$sigma * $r * sin(6.283185307179586 * $u2)}] }
    }
    return $draw
}

# The parameter file of the model (model/dibulk_lane.sv), from a dict of its keys in the model's units. HEADER is
# a list of comment lines that lead it; COMMENTS a dict key -> comment line written above that key.
proc modelparams::file_text {parameters header comments} {
    set order {vref_v sampler_poly_v dac_group_ff top_parasitic_ff bottom_parasitic_ff offset_mv trim_curve_mv
        kick_mv noise_mv sampler_noise_mv decision_mv decision_q1_ns decision_q0_ns chain_ns calibration_start_ns
        calibration_kick_mv register_ns}
    set text ""
    foreach line $header { append text "# $line\n" }
    foreach key $order {
        if {![dict exists $parameters $key]} continue
        if {[dict exists $comments $key]} { append text "# [dict get $comments $key]\n" }
        set values {}
        foreach value [dict get $parameters $key] {
            if {![string is double -strict $value] || $value != $value} { error "parameter $key: '$value' is not a number" }
            lappend values [format %.6g $value]
        }
        append text [format "%-19s %s\n" $key [join $values " "]]
    }
    return $text
}

# What the model bench's run printed (benches/model/dibulk_model_bench.sv): a dict with records (name -> list
# of {n vd code}, 128 each of sine_noise, sine_quiet, sine_nominal, stair and stair_nominal), chains (name -> {latest_ns
# fewest_stages} for quarter_lsb, small and large) and calibration (conversions to done). A simulator error, a
# line that does not parse, a sample out of order, a calibration that did not finish or a run cut short fails.
proc modelparams::model_run {output} {
    set records [dict create]
    set chains [dict create]
    set calibration {}
    set ended 0
    foreach line [split $output "\n"] {
        if {[regexp -nocase {(^|\W)(error|fatal)\W} $line]} { error "simulator: $line" }
        if {![string match "model: *" $line]} continue
        if {$ended} { error "a line after the end: '$line'" }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        switch -- [lindex $fields 0] {
            sine_noise - sine_quiet - sine_nominal - stair - stair_nominal {
                lassign $fields name n vd code
                if {[llength $fields] != 4 || ![string is integer -strict $n] || ![string is double -strict $vd]
                        || ![string is integer -strict $code] || $code < 0 || $code > 63} { error "bad line '$line'" }
                set have [expr {[dict exists $records $name] ? [llength [dict get $records $name]] : 0}]
                if {$n != $have} { error "$name: sample $n out of order" }
                dict lappend records $name [list $n $vd $code]
            }
            chain {
                lassign $fields - name latest fewest
                if {[llength $fields] != 4 || ![string is double -strict $latest]
                        || ![string is integer -strict $fewest] || $fewest < 0 || $fewest > 6} {
                    error "bad line '$line'"
                }
                dict set chains $name [list $latest $fewest]
            }
            calibration {
                lassign $fields - done conversions
                if {[llength $fields] != 3 || $done ni {0 1} || ![string is integer -strict $conversions]} {
                    error "bad line '$line'"
                }
                if {$done != 1} { error "dibulk_cal did not finish in $conversions conversions" }
                set calibration $conversions
            }
            trimmed - alpha - step_mv {}
            end { set ended 1 }
            default { error "bad line '$line'" }
        }
    }
    if {!$ended} { error "the model's run ended early" }
    if {$calibration eq ""} { error "no calibration line" }
    foreach name {sine_noise sine_quiet sine_nominal stair stair_nominal} {
        set have [expr {[dict exists $records $name] ? [llength [dict get $records $name]] : 0}]
        if {$have != 128} { error "$name: $have samples, 128 expected" }
    }
    foreach name {quarter_lsb small large} {
        if {![dict exists $chains $name]} { error "no chain line for $name" }
    }
    return [dict create records $records chains $chains calibration $calibration]
}

# DNL and INL from the code counts of a ramp that overdrives both ends (COUNTS: 64 counts, codes 0 .. 63). The
# end codes take the overdrive and are left out; each inner code's DNL is its count over the inner codes' mean,
# less one, and its INL the running sum of the DNL, so that the inner codes' first and last transitions are the
# end points. Returns a dict: dnl_max and inl_max (the largest magnitudes, LSB), missing (inner codes never seen)
# and dnl, inl (lists over codes 1 .. 62).
proc modelparams::histogram_linearity {counts} {
    if {[llength $counts] != 64} { error "[llength $counts] code counts, 64 expected" }
    foreach n $counts {
        if {![string is integer -strict $n] || $n < 0} { error "code count '$n' is not a count" }
    }
    set inner [lrange $counts 1 62]
    set total [tcl::mathop::+ {*}$inner]
    if {$total == 0} { error "the ramp reached no inner code" }
    set mean [expr {$total / 62.0}]
    set dnl {}; set inl {}
    set sum 0.0
    set missing 0
    foreach n $inner {
        set step [expr {$n / $mean - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
        if {$n == 0} { incr missing }
    }
    set dnl_max [tcl::mathfunc::max {*}[lmap x $dnl {expr {abs($x)}}]]
    set inl_max [tcl::mathfunc::max {*}[lmap x $inl {expr {abs($x)}}]]
    return [dict create dnl_max $dnl_max inl_max $inl_max missing $missing dnl $dnl inl $inl]
}

# What a records run printed (benches/model/dibulk_model_records.sv): a dict with calibration (conversions),
# trimmed (comparator -> {code theta_mv}) and, for a ramp, counts (64). Fails as modelparams::model_run does.
proc modelparams::records_run {output ramp} {
    set trimmed [dict create]
    set counts [dict create]
    set calibration {}
    set ended 0
    foreach line [split $output "\n"] {
        if {[regexp -nocase {(^|\W)(error|fatal)\W} $line]} { error "simulator: $line" }
        if {![string match "record: *" $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        switch -- [lindex $fields 0] {
            calibration {
                lassign $fields - done conversions
                if {[llength $fields] != 3 || $done ni {0 1} || ![string is integer -strict $conversions]} {
                    error "bad line '$line'"
                }
                if {$done != 1} { error "dibulk_cal did not finish in $conversions conversions" }
                set calibration $conversions
            }
            trimmed {
                lassign $fields - k code theta
                if {[llength $fields] != 4 || $k ni {0 1 2 3 4 5} || ![string is integer -strict $code]
                        || $code < -15 || $code > 15 || ![string is double -strict $theta] || $theta != $theta} {
                    error "bad line '$line'"
                }
                if {[dict exists $trimmed $k]} { error "comparator $k trimmed twice" }
                dict set trimmed $k [list $code $theta]
            }
            count {
                lassign $fields - code n
                if {[llength $fields] != 3 || ![string is integer -strict $code] || $code < 0 || $code > 63
                        || ![string is integer -strict $n]} { error "bad line '$line'" }
                dict set counts $code $n
            }
            end { set ended 1 }
            default { error "bad line '$line'" }
        }
    }
    if {!$ended} { error "the records run ended early" }
    if {$calibration eq ""} { error "no calibration line" }
    if {[dict size $trimmed] != 6} { error "[dict size $trimmed] comparators trimmed, 6 expected" }
    set result [dict create calibration $calibration trimmed $trimmed]
    if {$ramp} {
        if {[dict size $counts] != 64} { error "[dict size $counts] code counts, 64 expected" }
        dict set result counts [lmap c [lsort -integer [dict keys $counts]] {dict get $counts $c}]
    }
    return $result
}

# The plusargs of a draw of six offsets (mV), one a comparator.
proc modelparams::draw_arguments {draw} {
    if {[llength $draw] != 6} { error "[llength $draw] offsets drawn, 6 expected" }
    set arguments {}
    foreach k {0 1 2 3 4 5} value $draw { lappend arguments +draw$k=[format %.6f $value] }
    return $arguments
}

# What vvp printed on IMAGE with ARGUMENTS, its errors included. A run that exits non-zero fails.
proc modelparams::run_vvp {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} { error "vvp failed: [lindex [split $output \n] end]" }
    return $output
}

# The residual thresholds that dibulk_cal leaves on the model, over the fixed offset draws at SIGMA (mV), one a
# seed from calibration_seed_base + 1. RUNNER is a command prefix that takes the plusargs of a records run and
# returns what it printed (modelparams::run_vvp and the image). ARGUMENTS are its plusargs other than the mode
# and the draw. Returns a dict: largest_mv and mean_mv (|theta| at the final code over every comparator of
# every draw), over (comparators above residual_limit_mv) and ends (comparators at code +-15).
proc modelparams::calibration_residual {runner arguments sigma} {
    variable calibration_seed_base
    variable calibration_samples
    variable residual_limit_mv
    set largest 0.0
    set total 0.0
    set count 0
    set over 0
    set ends 0
    for {set sample 1} {$sample <= $calibration_samples} {incr sample} {
        set seed [expr {$calibration_seed_base + $sample}]
        set plusargs [concat $arguments +mode=calibration [draw_arguments [draw_offsets $seed $sigma 6]]]
        if {[catch {records_run [{*}$runner $plusargs] 0} run]} { error "draw of seed $seed: $run" }
        dict for {k trimmed} [dict get $run trimmed] {
            lassign $trimmed code theta
            set largest [expr {max($largest, abs($theta))}]
            set total [expr {$total + abs($theta)}]
            incr count
            if {abs($theta) > $residual_limit_mv} { incr over }
            if {abs($code) == 15} { incr ends }
        }
    }
    return [dict create largest_mv $largest mean_mv [expr {$total / double($count)}] over $over ends $ends]
}
