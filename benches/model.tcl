# model: the lane's real-number model at one corner, its parameters from block simulations at that corner.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib modelparams.tcl]
source [file join $here lib codecheck.tcl]
source [file join $here lib spectrum.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "environment variable $name is not set (run through signoff)" }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# Offset sigma before trim: the trim bench's 20 mismatch samples at each corner (extracted bank, CI)
set offset_sigma_mv {tt 6.7 ss_cold 7.7 ff_hot 8.2}
set offset_draw_seed 4711
set model_noise_seed 2207

# References and vcm, as every bench sets them (vrefp, vrefn, vcm)
set vref_v {0.9 0.3 0.6}
if {![dict exists $offset_sigma_mv $corner]} { fail "no offset sigma for corner '$corner'" }

# The lane's clock: 100 MS/s, high for the track share of benches/clock.inc
set period_ns 10.0
set clock_file [file join $root benches clock.inc]
if {[catch {open $clock_file} channel]} { fail "cannot read $clock_file" }
set clock_text [read $channel]
close $channel
if {![regexp {\.param\s+track_share\s*=\s*([0-9.]+)} $clock_text - track_share]} { fail "no track_share in $clock_file" }
set track_ns [expr {$track_share * $period_ns}]

# ngspice: one thread, as signoff runs it
set channel [open [file join $dir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel
cd $dir

proc deck_text {title includes} {
    global env root
    set text "* model: $title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    foreach item $includes {
        if {[string match .* $item]} {
            append text "$item\n"
        } else {
            append text ".include \"[file join $root $item]\"\n"
        }
    }
    return "$text.end\n"
}

proc run_deck {name title includes} {
    set channel [open $name.sp w]
    puts -nonewline $channel [deck_text $title $includes]
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} { fail "ngspice failed on $name.sp: $message" }
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    return $text
}

# ---- CDAC groups from the netlist
set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
if {[catch {modelparams::cdac_groups $netlist} cdac]} { fail $cdac }

# ---- front end: DAC, sampler, kick
set text [run_deck frontend "samplers, CDACs and bank at $corner" [list benches/clkc_driver.inc benches/clock.inc \
    ".param unit_w=[dict get $cdac unit_w] unit_l=[dict get $cdac unit_l]" benches/model/frontend.sp]]
if {[catch {
    set found [modelparams::figures $text frontend]
    lassign [modelparams::pick $found frontend {held_1 reset_1 stepped_1 held_2 reset_2 held_3 held_4
        input_1 input_2 input_3 input_4 q_1 q_2 unit_ff}] held_1 reset_1 stepped_1 held_2 reset_2 held_3 held_4 \
        input_1 input_2 input_3 input_4 q_1 q_2 unit_ff
    set dac [modelparams::dac $cdac $unit_ff [expr {$reset_1 - $stepped_1}] [expr {[lindex $vref_v 0] - [lindex $vref_v 1]}]]
    set poly [modelparams::sampler_poly [list $input_1 $input_2 $input_3 $input_4] \
        [list $held_1 $held_2 $held_3 $held_4] [dict get $dac alpha]]
    set kick [list [modelparams::kick_mv $held_1 $reset_1 $q_1 $vdd 1] [modelparams::kick_mv $held_2 $reset_2 $q_2 $vdd 0]]
} message]} { fail "frontend: $message" }
set bottom_ff 0.0
foreach g $modelparams::groups { set bottom_ff [expr {$bottom_ff + [dict get $cdac bottom_ff $g]}] }

# ---- chain
set text [run_deck chain "the sequencer's chain at $corner" [list benches/clock.inc spice/dibulk_sequencer.spice \
    benches/model/chain.sp]]
if {[catch {set chain [modelparams::chain [modelparams::figures $text chain]]} message]} { fail $message }

# ---- neighbour kick in calibration: comparator 0 bisected over +-3 mV, the other five at q = 1, then q = 0
set neighbour_bracket_v 3e-3
set neighbour_steps 8
set text [run_deck neighbours "comparator 0 against its neighbours' decisions in calibration at $corner" \
    [list benches/clock.inc spice/dibulk_sequencer.spice \
    ".csparam bracketv=$neighbour_bracket_v" ".csparam stepsv=$neighbour_steps" benches/model/neighbours.sp]]
if {[catch {
    set found [modelparams::figures $text neighbours]
    set neighbours_up [modelparams::neighbour_threshold $found 1 $neighbour_bracket_v $neighbour_steps $vdd]
    set neighbours_down [modelparams::neighbour_threshold $found 0 $neighbour_bracket_v $neighbour_steps $vdd]
    set calibration_kick [modelparams::neighbour_kick $neighbours_up $neighbours_down]
} message]} { fail $message }

# ---- wells of the trim DAC at every code
set text [run_deck wells "trim string and selector at $corner" [list benches/model/wells.sp]]
if {[catch {set wells [modelparams::wells [modelparams::figures $text wells]]} message]} { fail $message }

# ---- bank alone: thresholds, trim curve, decision times (ngspice in pipe mode)
# Slots of 1.6 ns: the input steps at the slot's start, the comparator's driver input is low from 0.1 ns after
# it for 1.3 ns, and the outputs are read 0.05 ns before the driver's input rises again. The slowest decision,
# 0.1 mV at ss_cold, takes about 1.0 ns.
set slot_ns 1.6
set evaluate_ns 1.3
set first_slot_ns 0.3
set channel [open bank.sp w]
puts -nonewline $channel [deck_text "comparator bank at $corner" [list benches/clkc_driver.inc benches/model/bank.sp]]
close $channel
set banklog [open bank.log w]
if {[catch {open "|ngspice -p bank.sp 2>@1" r+} ngspice]} { fail "cannot start ngspice: $ngspice" }
fconfigure $ngspice -buffering line
set question 0

proc send {command} {
    global ngspice banklog
    puts $banklog "> $command"
    puts $ngspice $command
}

# Sends an echo of VALUES under a new tag and returns the numbers that ngspice answers
proc ask {values} {
    global ngspice banklog question
    incr question
    set tag MODELQ$question
    send "echo $tag $values"
    flush $ngspice
    set errors {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small|no such|failed!}
    while {1} {
        if {[gets $ngspice line] < 0} {
            if {[eof $ngspice]} { error "ngspice ended before answering $tag" }
            continue
        }
        puts $banklog $line
        if {[regexp $errors $line]} { error "ngspice: $line" }
        if {[string match "$tag *" $line]} {
            set numbers [lrange [regexp -all -inline {\S+} $line] 1 end]
            foreach number $numbers {
                if {![string is double -strict $number]} { error "ngspice answered '$line' for $tag" }
            }
            return $numbers
        }
    }
}

# One transient of SLOTS, each {comparator vd}, with the largest time step STEP: returns for each slot
# {q decision_ns integration_ns}, the times (clock at vdd/2 to the winning output at vdd/2, and to both outputs
# at a tenth of vdd) only where TIMED is set
proc bank_run {slots timed step} {
    global slot_ns evaluate_ns first_slot_ns vdd
    set vip [list 0 0.6]; set vin [list 0 0.6]
    foreach k {5 4 3 2 1 0} { set clock($k) [list 0 $vdd] }
    set j 0
    foreach slot $slots {
        lassign $slot k vd
        set start [expr {$first_slot_ns + $j * $slot_ns}]
        lappend vip ${start}n [lindex $vip end] [expr {$start + 0.02}]n [expr {0.6 + $vd / 2.0}]
        lappend vin ${start}n [lindex $vin end] [expr {$start + 0.02}]n [expr {0.6 - $vd / 2.0}]
        set low [expr {$start + 0.1}]
        set high [expr {$low + $evaluate_ns}]
        lappend clock($k) ${low}n $vdd [expr {$low + 0.05}]n 0 ${high}n 0 [expr {$high + 0.05}]n $vdd
        incr j
    }
    send "alter @vip\[pwl\] = \[ $vip \]"
    send "alter @vin\[pwl\] = \[ $vin \]"
    foreach k {5 4 3 2 1 0} {
        if {[llength $clock($k)] == 2} { lappend clock($k) 1u $vdd }
        send "alter @vck$k\[pwl\] = \[ $clock($k) \]"
    }
    send "tran $step [expr {$first_slot_ns + $j * $slot_ns + 0.1}]n"
    foreach k {5 4 3 2 1 0} { send "let both$k = v(outp$k) + v(outn$k)" }
    set results {}
    set j 0
    foreach slot $slots {
        lassign $slot k vd
        set start [expr {$first_slot_ns + $j * $slot_ns}]
        set read [expr {$start + 0.1 + $evaluate_ns - 0.05}]
        send "meas tran vp FIND v(outp$k) AT=${read}n"
        send "meas tran vn FIND v(outn$k) AT=${read}n"
        lassign [ask {$&vp $&vn}] vp vn
        set q [modelparams::decision $vp $vn $vdd]
        set result [list $q {} {}]
        if {$timed} {
            # the decision: the winning output through vdd/2; the integration: both outputs at a tenth of vdd
            set winner [expr {$q ? "outp$k" : "outn$k"}]
            send "meas tran tc WHEN v(clkc$k)=[expr {$vdd / 2}] FALL=1 TD=${start}n"
            send "meas tran to WHEN v($winner)=[expr {$vdd / 2}] RISE=1 TD=${start}n"
            send "meas tran ti WHEN both$k=[expr {$vdd / 5}] RISE=1 TD=${start}n"
            lassign [ask {$&tc $&to $&ti}] tc to ti
            if {!($tc > $start * 1e-9 && $to > $tc && $ti > $tc && $to < ($start + $slot_ns) * 1e-9)} {
                error "comparator $k: no decision timed in its slot at [format %.3f [expr {$vd * 1e3}]] mV"
            }
            set result [list $q [expr {1e9 * ($to - $tc)}] [expr {1e9 * ($ti - $tc)}]]
        }
        lappend results $result
        incr j
    }
    send "destroy all"
    return $results
}

# Bisection of several comparators' thresholds at once, each in its own slot: BRACKETS is a dict comparator ->
# {lo hi} (V); returns comparator -> threshold (V), an error where one ends at an edge of its bracket
proc thresholds {brackets rounds step} {
    set start $brackets
    for {set round 0} {$round < $rounds} {incr round} {
        set slots {}
        dict for {k bracket} $brackets { lappend slots [list $k [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}]] }
        foreach slot $slots result [bank_run $slots 0 $step] {
            set k [lindex $slot 0]
            dict set brackets $k [modelparams::bisect [dict get $brackets $k] [lindex $result 0]]
        }
    }
    set found {}
    dict for {k bracket} $brackets {
        lassign $bracket lo hi
        lassign [dict get $start $k] lo0 hi0
        if {abs($lo - $lo0) < 1e-9 || abs($hi - $hi0) < 1e-9} {
            error "comparator $k: threshold outside [format %.1f [expr {$lo0 * 1e3}]] .. [format %.1f [expr {$hi0 * 1e3}]] mV"
        }
        dict set found $k [expr {($lo + $hi) / 2.0}]
    }
    return $found
}

set magnitudes_mv {0.1 0.2 0.5 1.2 3.5 10 30 100}
if {[catch {
    ask 1

    # thresholds at code 0, every comparator (the bank's own offsets are a fraction of a millivolt)
    set brackets {}
    # The bisection reads only a sign: at 40 ps no threshold of the trim bench moved by more than its 49 uV
    foreach k {5 4 3 2 1 0} { dict set brackets $k {-0.0015 0.0015} }
    set theta0 [thresholds $brackets 7 40p]

    # decision times from each comparator's own threshold, each comparator once a transient: a comparator that
    # decides every few nanoseconds kicks its own wells and moves its threshold by tenths of a millivolt
    set points {}
    foreach m $magnitudes_mv { foreach sign {1 -1} { lappend points [expr {$sign * $m}] } }
    set measured {}
    set integration {}
    while {[llength $points] > 0} {
        set slots {}
        foreach k {5 4 3 2 1 0} {
            if {[llength $points] == 0} break
            set points [lassign $points mv]
            lappend slots [list $k [expr {[dict get $theta0 $k] + $mv * 1e-3}]]
        }
        foreach slot $slots result [bank_run $slots 1 10p] {
            lassign $slot k vd
            lassign $result q t ti
            set overdrive [expr {1e3 * ($vd - [dict get $theta0 $k])}]
            if {$q != ($overdrive > 0)} { error "comparator $k decided q = $q at [format %.3f $overdrive] mV from its threshold" }
            lappend measured [list [format %.6g [expr {abs($overdrive)}]] $q $t]
            if {abs(abs($overdrive) - [lindex $magnitudes_mv end]) < 1e-6} { lappend integration $ti }
        }
    }
    set table [modelparams::decision_table $measured $magnitudes_mv]

    # The sequencer's own clock edge: the table is levelled to the chain's decisions at 3.5 and 100 mV
    set table [modelparams::level_table $table [list 3.5 [dict get $chain decision_small]] \
        [list 100 [dict get $chain decision]]]
    set integration_ns [expr {[tcl::mathop::+ {*}$integration] / double([llength $integration])}]

    # trim curve: one well of comparators 4, 3 (wl) and 1, 0 (wr) at the drops of codes +8, +15 and -8, -15;
    # code 15 moves the threshold by up to about 40 mV (ss_cold), so each is bisected over +-64 mV
    set trimmed {4 {wl 8} 3 {wl 15} 1 {wr -8} 0 {wr -15}}
    set brackets {}
    dict for {k setting} $trimmed {
        lassign $setting well code
        set drop [lindex [dict get $wells $code] [expr {$well eq "wl" ? 0 : 1}]]
        send "alter v$well$k dc = [expr {$vdd + $drop}]"
        set center [dict get $theta0 $k]
        dict set brackets $k [list [expr {$center - 0.064}] [expr {$center + 0.064}]]
    }
    # 80 ps moved the trim bench's thresholds by up to 0.1 mV, under this bisection's 0.25 mV
    set theta_trimmed [thresholds $brackets 9 80p]
    set left {}; set right {}
    dict for {k setting} $trimmed {
        lassign $setting well code
        set drop [lindex [dict get $wells $code] [expr {$well eq "wl" ? 0 : 1}]]
        set shift [expr {1e3 * ([dict get $theta_trimmed $k] - [dict get $theta0 $k])}]
        lappend [expr {$well eq "wl" ? "left" : "right"}] [list $drop $shift]
    }
    set curve [modelparams::trim_curve $wells $left $right]
    send "quit"
} message]} {
    catch {close $ngspice}
    close $banklog
    fail "bank: $message"
}
catch {close $ngspice}
close $banklog

# ---- noise while integrating
set fmax [expr {1.0 / (2.0 * $integration_ns * 1e-9)}]
set text [run_deck noise "comparator noise at $corner" [list ".csparam fmax=[format %.6g $fmax]" benches/model/noise.sp]]
if {[catch {
    lassign [modelparams::pick [modelparams::figures $text noise] noise {input_rms outp outn}] input_rms outp outn
    if {max($outp, $outn) > 0.2 * $vdd} { error "the latch is not held off at the operating point ($outp, $outn V)" }
} message]} { fail "noise: $message" }
set noise_mv [expr {1e3 * $input_rms}]
set ktc_mv [modelparams::ktc_mv [dict get $dac total_ff] $env(SIGNOFF_TEMP)]

# ---- parameter file
# Sources:
#   DAC weights     the CDAC's netlist (unit capacitors of each group) and the unit's capacitance at the corner;
#                   the top plate's parasitic from the 16-unit step measured at the comparator (frontend deck)
#   sampler         held top-plate difference over alpha at +-3/4 LSB and +-0.5 V, a cubic (frontend deck)
#   kick            the change of the held difference over one decision and reset of comparator 5 at +-3/4 LSB,
#                   as the residue bench measures it (frontend deck)
#   offsets         each comparator's threshold at code 0, bisected on the bank alone (bank, pipe mode)
#   trim curve      well voltages of the string and a selector at all 31 codes (wells deck) through each side's
#                   parabola of threshold against well drop, from four comparators of the bank with one well at
#                   the drops of codes +-8 and +-15 (bank)
#   decision time   clock falling to the winning output at vdd/2, each comparator at 0.1 to 100 mV from its
#                   own threshold, once a transient (bank), levelled to the chain deck's decisions at 3.5 and
#                   100 mV, which the sequencer's own clock edge makes
#   chain           the sequencer with the bank and the bias, at 100 mV, then at 3.5 mV with cal = 1, where
#                   the six comparators start side by side
#   neighbour kick  comparator 0's threshold with cal = 1 and the top plates on vcm, the other five deciding
#                   q = 1, then q = 0, over the neighbours' fired flags that came before its own (neighbours deck)
#   noise           .noise of comparator 5 while it integrates, from 100 kHz to 1/2 over the integration time
#                   (its clock to both outputs at a tenth of vdd at 100 mV); an estimate (noise deck, KLU off)
#   kT/C            of the top plates' total capacitance at the corner's temperature; an estimate
set parameters [dict create \
    vref_v $vref_v \
    sampler_poly_v $poly \
    dac_group_ff [dict get $dac group_ff] \
    top_parasitic_ff [dict get $dac top_ff] \
    bottom_parasitic_ff $bottom_ff \
    offset_mv [lmap k {0 1 2 3 4 5} {expr {1e3 * [dict get $theta0 $k]}}] \
    trim_curve_mv $curve \
    kick_mv $kick \
    noise_mv $noise_mv \
    sampler_noise_mv $ktc_mv \
    decision_mv [lindex $table 0] \
    decision_q1_ns [lindex $table 1] \
    decision_q0_ns [lindex $table 2] \
    chain_ns [lmap key {first_start sensing fired_to_start_16 fired_to_start_8 fired_to_start_4 fired_to_start_2
        fired_to_start_1} {dict get $chain $key}] \
    calibration_start_ns [dict get $chain calibration_start] \
    calibration_kick_mv $calibration_kick \
    register_ns [dict get $chain register]]
set comments [dict create \
    vref_v "references and vcm (V), the benches' sources" \
    sampler_poly_v "held vinp - vinn against vinp - vinn (V), c0 .. c3: held top plates over alpha at +-3/4 LSB and +-0.5 V" \
    dac_group_ff "one side's groups 16, 8, 4, 2, 1 and the dummy (fF): units in the CDAC's netlist times the unit at the corner" \
    top_parasitic_ff "top plate to all but the array (fF), from the 16-unit step at the comparator" \
    bottom_parasitic_ff "bottom plates to avss, all groups (fF), the netlist's wire loads; driven, so out of the charge balance" \
    offset_mv "threshold at code 0 (mV), comparators 0 .. 5, bisected on the bank without mismatch" \
    trim_curve_mv "threshold against code -15 .. +15 less the threshold at code 0 (mV)" \
    kick_mv "top-plate residue of one decision after reset (mV at the comparator), q = 1 then q = 0" \
    noise_mv "comparator noise at its input (mV rms), an estimate from .noise while it integrates" \
    sampler_noise_mv "kT/C of the top plates at the comparator (mV rms), an estimate" \
    decision_mv "decision time against |v - theta| at the comparator (mV): clock at vdd/2 to the winning output at vdd/2, at the sequencer's clock edge" \
    decision_q1_ns "q = 1 (ns)" \
    decision_q0_ns "q = 0 (ns)" \
    chain_ns "clk falling to comparator 5's clock, output to fired flag, fired flag to the next clock after the 16-, 8-, 4-, 2- and 1-unit steps (ns)" \
    calibration_start_ns "clk falling to each comparator's clock with cal = 1, comparators 0 .. 5 (ns)" \
    calibration_kick_mv "threshold shift from one neighbour's decision before a comparator's own with cal = 1 (mV at the comparator), q = 1 raising it where positive" \
    register_ns "clk rising to the output register's clock (ns)"]
set header [list "Generated by benches/model.tcl (the model bench) at corner $corner: parameters of model/dibulk_lane.sv." \
    "Each from a block simulation of the corner through the signoff netlists (extracted bank); see the bench."]
if {[catch {modelparams::file_text $parameters $header $comments} text]} { fail $text }
set params_file [file join $dir model_params.txt]
set channel [open $params_file w]
puts -nonewline $channel $text
close $channel

# ---- the model in Icarus
# The offsets before trim are the bank's own plus a fixed draw at the corner's offset sigma. dibulk_cal
# calibrates the model at power-on, then the model converts a sine with and without noise and the staircase,
# then a sine and the staircase as the transistor benches run the lane (nominal devices, trim code 0, no
# noise), and the chain at fixed inputs.
set draw [modelparams::draw_offsets $offset_draw_seed [dict get $offset_sigma_mv $corner] 6]
set image [file join $dir model_bench.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model dibulk_lane.sv] [file join $root rtl dibulk_cal.sv] \
        [file join $here model dibulk_model_bench.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
set arguments [list +dibulk_params=$params_file +dibulk_seed=$model_noise_seed +period_ns=$period_ns +track_ns=$track_ns]
if {[catch {modelparams::run_vvp $image [concat $arguments [modelparams::draw_arguments $draw]]} output]} { fail $output }
set channel [open model_run.log w]
puts $channel $output
close $channel

if {[catch {
    set run [modelparams::model_run $output]
    set records [dict get $run records]
    set chains [dict get $run chains]
    set calibration [dict get $run calibration]
    foreach name {sine_noise sine_quiet sine_nominal} {
        set power [spectrum::power [lmap record [dict get $records $name] {expr {[lindex $record 2] - 31.5}}]]
        set bin [spectrum::fundamental_bin $power]
        if {$bin != 63} { error "$name: fundamental on bin $bin, expected 63" }
        set sndr($name) [spectrum::sndr_db $power $bin]
    }
    foreach name {stair stair_nominal} {
        set conversions {}
        foreach record [dict get $records $name] {
            lassign $record n vd code
            lappend conversions [list [expr {$n * $period_ns * 1e-9}] $vd $code {}]
        }
        set staircase($name) [codecheck::staircase $conversions 128 $modelparams::lsb]
    }
} message]} { fail "model run: $message" }

# ---- residual offset after the power-on calibration
set records_image [file join $dir model_records.vvp]
if {[catch {exec iverilog -g2012 -o $records_image [file join $root model dibulk_lane.sv] [file join $root rtl dibulk_cal.sv] \
        [file join $here model dibulk_model_records.sv] 2>@1} message]} {
    fail "iverilog failed on the records bench: $message"
}
if {[catch {modelparams::calibration_residual [list modelparams::run_vvp $records_image] $arguments \
        [dict get $offset_sigma_mv $corner]} residual]} {
    fail "calibration residual: $residual"
}

# ---- figures
puts "note: the model's noise is an estimate from .noise (comparator [format %.3f $noise_mv] mV rms, kT/C [format %.3f $ktc_mv] mV rms, at the comparator)"
puts [format "sndr_db = %.2f" $sndr(sine_noise)]
puts [format "sndr_quiet_db = %.2f" $sndr(sine_quiet)]
puts [format "sndr_nominal_db = %.2f" $sndr(sine_nominal)]
puts "missing_codes = [dict get $staircase(stair) missing_codes]"
puts "max_error_lsb = [dict get $staircase(stair) max_error_lsb]"
puts "missing_codes_nominal = [dict get $staircase(stair_nominal) missing_codes]"
puts "max_error_nominal_lsb = [dict get $staircase(stair_nominal) max_error_lsb]"
foreach {name label} {quarter_lsb qlsb small 0p3mv large 100mv} {
    lassign [dict get $chains $name] latest fewest
    puts [format "t_last_fired_%s_ns = %.3f" $label [expr {$latest - [dict get $chain clock_delay]}]]
    puts "stages_fired_$label = $fewest"
}
puts [format "t_last_fired_chain_ns = %.3f" [dict get $chain last_fired]]
puts "calibration_conversions = $calibration"
puts [format "alpha = %.4f" [dict get $dac alpha]]
puts [format "noise_mv = %.4f" $noise_mv]
puts [format "kick_q1_mv = %.4f" [lindex $kick 0]]
puts [format "kick_q0_mv = %.4f" [lindex $kick 1]]
puts [format "cal_kick_mv = %.4f" $calibration_kick]
puts [format "cal_kick_neighbours_q1 = %.2f" [lindex $neighbours_up 1]]
puts [format "cal_kick_neighbours_q0 = %.2f" [lindex $neighbours_down 1]]
puts [format "trim_step_mv = %.4f" [expr {([lindex $curve end] - [lindex $curve 0]) / 30.0}]]
puts [format "cal_residual_mv = %.3f" [dict get $residual largest_mv]]
puts [format "cal_residual_mean_mv = %.3f" [dict get $residual mean_mv]]
puts "cal_residual_over = [dict get $residual over]"
puts "cal_codes_at_end = [dict get $residual ends]"
