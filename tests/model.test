# Tests of benches/lib/modelparams.tcl, the model bench's parameter extraction, on inputs with known answers and
# on garbled, truncated and failing simulation output (tests/cases/model_*).
package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib modelparams.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {a b {tolerance 1e-6}} { expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))} }

# ---- numbers and figures
test model-number-1 {SPICE numbers with and without scale} -body {
    list [modelparams::spice_number 16f] [modelparams::spice_number 2meg] [modelparams::spice_number 1.5e-15] \
        [modelparams::spice_number 10]
} -result {1.6e-14 2000000.0 1.5e-15 10.0}

test model-number-2 {a number with a stray character is an error} -body {
    modelparams::spice_number 1.6xf
} -returnCodes error -match glob -result {'1.6xf'*}

test model-figures-1 {the frontend log at tt gives its fourteen figures} -body {
    set found [modelparams::figures [case_text model_frontend_tt.txt] frontend]
    list [dict size $found] [dict get $found unit_ff] [dict get $found stepped_1]
} -result {14 9.245 -0.233413}

test model-figures-2 {an ngspice error line fails the extraction} -body {
    modelparams::figures [case_text model_frontend_error.txt] frontend
} -returnCodes error -match glob -result {ngspice: Error*}

test model-figures-3 {a garbled value fails the extraction} -body {
    modelparams::figures [case_text model_frontend_garbled.txt] frontend
} -returnCodes error -match glob -result {*held_3*not a number*}

test model-figures-4 {a log cut short fails where its figure is picked} -body {
    set found [modelparams::figures [case_text model_frontend_truncated.txt] frontend]
    modelparams::pick $found frontend {held_1 unit_ff}
} -returnCodes error -match glob -result {*no figure 'unit_ff'*}

test model-figures-5 {a figure given twice is an error} -body {
    modelparams::figures "frontend: q_1 = 1.8\nfrontend: q_1 = 1.7\n" frontend
} -returnCodes error -match glob -result {*given twice*}

# ---- CDAC
test model-cdac-1 {units of each group, the bottom-plate loads and the top wire, from the netlist} -body {
    set cdac [modelparams::cdac_groups [case_text model_cdac.spice]]
    list [dict get $cdac units] [dict get $cdac unit_w] [dict get $cdac unit_l] \
        [format %.1f [dict get $cdac bottom_ff 5]] [format %.1f [dict get $cdac top_wire_ff]]
} -result {{5 16 4 8 3 4 2 2 1 1 0 1} 2.0 2.0 16.0 10.0}

test model-cdac-2 {a unit left out of the 16-unit group shows as 15 units} -body {
    dict get [modelparams::cdac_groups [case_text model_cdac_unit_missing.spice]] units
} -result {5 15 4 8 3 4 2 2 1 1 0 1}

test model-cdac-3 {units of two sizes are an error} -body {
    modelparams::cdac_groups [case_text model_cdac_two_sizes.spice]
} -returnCodes error -match glob -result {*3.0x2.0 um*}

test model-cdac-4 {a netlist without the CDAC is an error} -body {
    modelparams::cdac_groups [case_text netcount_small.spice]
} -returnCodes error -match glob -result {no subcircuit dibulk_cdac*}

# ---- DAC and alpha
test model-dac-1 {10 fF units, 0.6 V references, a 0.24 V 16-unit step: 400 fF a side, 80 fF of top plate} -body {
    set cdac [modelparams::cdac_groups [case_text model_cdac.spice]]
    set dac [modelparams::dac $cdac 10.0 0.24 0.6]
    list [dict get $dac group_ff] [format %.2f [dict get $dac total_ff]] [format %.2f [dict get $dac top_ff]] \
        [format %.4f [dict get $dac alpha]]
} -result {{160.0 80.0 40.0 20.0 10.0 10.0} 400.00 80.00 0.8000}

test model-dac-2 {the missing unit lowers the 16-unit group's weight against the rest} -body {
    set cdac [modelparams::cdac_groups [case_text model_cdac_unit_missing.spice]]
    set dac [modelparams::dac $cdac 10.0 0.225 0.6]
    list [lindex [dict get $dac group_ff] 0] [format %.2f [dict get $dac total_ff]] [format %.2f [dict get $dac top_ff]]
} -result {150.0 400.00 90.00}

test model-dac-3 {a step larger than the array allows is an error, not a negative parasitic} -body {
    modelparams::dac [modelparams::cdac_groups [case_text model_cdac.spice]] 10.0 0.4 0.6
} -returnCodes error -match glob -result {*less capacitance*}

test model-dac-4 {a step of the wrong sign is an error} -body {
    modelparams::dac [modelparams::cdac_groups [case_text model_cdac.spice]] 10.0 -0.24 0.6
} -returnCodes error -match glob -result {*not a step down*}

# ---- sampler, kick
test model-sampler-1 {a known cubic comes back from four points} -body {
    set alpha 0.8
    set inputs {0.014 -0.014 0.5 -0.5}
    set helds [lmap x $inputs {expr {$alpha * (0.001 + 0.99 * $x - 0.02 * $x * $x - 0.05 * $x * $x * $x)}}]
    lmap c [modelparams::sampler_poly $inputs $helds $alpha] {format %.4f $c}
} -result {0.0010 0.9900 -0.0200 -0.0500}

test model-sampler-2 {alpha divides out: half the alpha doubles the gain} -body {
    format %.4f [lindex [modelparams::sampler_poly {0.014 -0.014 0.5 -0.5} {0.0112 -0.0112 0.4 -0.4} 0.4] 1]
} -result 2.0000

test model-sampler-3 {repeated inputs do not fix a cubic} -body {
    modelparams::sampler_poly {0.5 0.5 -0.5 0.014} {0.4 0.4 -0.4 0.011} 0.8
} -returnCodes error -match glob -result {*do not fix a cubic*}

test model-kick-1 {the kick is the held difference after reset less before, signed, in mV} -body {
    list [format %.4f [modelparams::kick_mv 0.0115506 0.0112769 1.8 1.8 1]] \
        [format %.4f [modelparams::kick_mv -0.0113874 -0.0111037 7e-7 1.8 0]]
} -result {-0.2737 0.2837}

test model-kick-2 {a decision against the input's sign is an error} -body {
    modelparams::kick_mv 0.0115 0.0112 0.0 1.8 1
} -returnCodes error -match glob -result {*decided q = 0*}

# ---- trim curve
test model-trim-1 {linear sides: the curve follows the left well for positive codes, up} -body {
    set wells {}
    for {set v -15} {$v <= 15} {incr v} {
        dict set wells $v [list [expr {$v > 0 ? -0.02 * $v : 0.0}] [expr {$v < 0 ? 0.02 * $v : 0.0}]]
    }
    # left: 0.1 mV a mV of drop, negative drop raises theta; right: the opposite sign, 0.12 mV a mV
    set curve [modelparams::trim_curve $wells {{-0.16 16.0} {-0.3 30.0}} {{-0.16 -19.2} {-0.3 -36.0}}]
    list [llength $curve] [format %.2f [lindex $curve 30]] [format %.2f [lindex $curve 0]] [format %.2f [lindex $curve 15]] \
        [format %.2f [lindex $curve 16]]
} -result {31 30.00 -36.00 0.00 2.00}

test model-trim-2 {the parabola carries curvature: shifts of 10 and 30 mV at 0.1 and 0.2 V of drop} -body {
    set wells {}
    for {set v -15} {$v <= 15} {incr v} { dict set wells $v [list [expr {$v > 0 ? -0.2 * $v / 15.0 : 0.0}] 0.0] }
    set curve [modelparams::trim_curve $wells {{-0.1 10.0} {-0.2 30.0}} {{-0.1 -10.0} {-0.2 -20.0}}]
    # f(x) = a x + b x^2 through the two points: a = -50, b = 500 (per V and V^2, in mV)
    list [format %.3f [lindex $curve 30]] [format %.3f [lindex $curve 22]]
} -result {30.000 9.022}

test model-trim-3 {two points at one drop are an error} -body {
    modelparams::trim_curve {} {{-0.1 10.0} {-0.1 11.0}} {{-0.1 -10.0} {-0.2 -20.0}}
} -returnCodes error -match glob -result {*do not fix a parabola*}

test model-trim-4 {the wells of the tt log: code +15 drops wl by 0.258 V, code -15 wr} -body {
    set wells [modelparams::wells [modelparams::figures [case_text model_wells_tt.txt] wells]]
    list [format %.3f [lindex [dict get $wells 15] 0]] [format %.3f [lindex [dict get $wells -15] 1]] \
        [format %.3f [lindex [dict get $wells 15] 1]]
} -result {-0.258 -0.258 -0.000}

# ---- bisection, decisions, decision table
test model-bisect-1 {q = 1 keeps the lower half, q = 0 the upper} -body {
    list [modelparams::bisect {-0.002 0.002} 1] [modelparams::bisect {-0.002 0.002} 0]
} -result {{-0.002 0.0} {0.0 0.002}}

test model-bisect-2 {a decision other than 0 or 1 is an error} -body {
    modelparams::bisect {-0.002 0.002} x
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test model-decision-1 {the higher output wins, in both orders} -body {
    list [modelparams::decision 1.74 0.002 1.8] [modelparams::decision 0.002 1.74 1.8]
} -result {1 0}

test model-decision-2 {outputs that never left avss are an error} -body {
    modelparams::decision 0.05 0.06 1.8
} -returnCodes error -match glob -result {*neither output rose*}

test model-table-1 {each point the mean of its comparators, q = 1 and q = 0 apart} -body {
    set measured {{0.1 1 0.70} {0.1 1 0.66} {0.1 0 0.60} {100 0 0.30} {100 1 0.36} {100 1 0.38}}
    lmap column [modelparams::decision_table $measured {100 0.1}] {lmap x $column {format %.3f $x}}
} -result {{0.100 100.000} {0.680 0.370} {0.600 0.300}}

test model-table-2 {a magnitude without one of its decisions is an error} -body {
    modelparams::decision_table {{0.1 1 0.7} {100 1 0.36} {100 0 0.3}} {0.1 100}
} -returnCodes error -match glob -result {*no decision q = 0 measured at 0.1 mV*}

# ---- chain
test model-chain-1 {the chain at tt: first start, sensing, fired flag to the next clock, decisions} -body {
    set chain [modelparams::chain [modelparams::figures [case_text model_chain_tt.txt] chain]]
    lmap key {first_start sensing fired_to_start_16 fired_to_start_8 fired_to_start_4 fired_to_start_2
        fired_to_start_1 register last_fired decision decision_small clock_delay} {format %.4f [dict get $chain $key]}
} -result {0.8296 0.2015 0.4192 0.3710 0.3338 0.2755 0.2284 0.1415 6.1290 0.4352 0.5853 0.1357}

test model-chain-2 {a stage out of order is an error} -body {
    modelparams::chain [modelparams::figures [case_text model_chain_out_of_order.txt] chain]
} -returnCodes error -match glob -result {*stage 3 of conversion 1 is out of order*}

test model-chain-3 {a chain cut short is an error} -body {
    modelparams::chain [modelparams::figures [case_text model_chain_truncated.txt] chain]
} -returnCodes error -match glob -result {*no figure '2 fired_0'*}

test model-chain-4 {a chain without one group's clock is an error} -body {
    modelparams::chain [modelparams::figures [case_text model_chain_group_missing.txt] chain]
} -returnCodes error -match glob -result {*no figure '1 clock_1'*}

test model-chain-5 {calibration at tt: six starts side by side, comparator 0 first, comparator 1 last} -body {
    set chain [modelparams::chain [modelparams::figures [case_text model_chain_tt.txt] chain]]
    lmap ns [dict get $chain calibration_start] {format %.4f $ns}
} -result {0.5460 0.5748 0.6088 0.6316 0.6589 0.5360}

# The tt log with one figure of conversion 2 replaced
proc chain_with {name value} {
    set text [case_text model_chain_tt.txt]
    if {![regsub -line "^chain: 2 $name = \\S+\$" $text "chain: 2 $name = $value" text]} { error "no line 2 $name" }
    return $text
}

test model-chain-6 {calibration: an output after its fired flag is an error} -body {
    modelparams::chain [modelparams::figures [chain_with output_2 1.95E-08] chain]
} -returnCodes error -result {chain: stage 2 of conversion 2 is out of order}

test model-chain-7 {calibration: a clock before clk_g falls is an error} -body {
    modelparams::chain [modelparams::figures [chain_with clock_0 1.71E-08] chain]
} -returnCodes error -result {chain: stage 0 of conversion 2 starts before clk_g falls}

test model-chain-8 {calibration: a fired flag after clk rises is an error} -body {
    set text [string map {"chain: 2 output_4 = 1.82721E-08" "chain: 2 output_4 = 3.0E-08"
        "chain: 2 fired_4 = 1.84813E-08" "chain: 2 fired_4 = 3.01E-08"} [case_text model_chain_tt.txt]]
    modelparams::chain [modelparams::figures $text chain]
} -returnCodes error -result {chain: stage 4 of conversion 2 fires after clk rises}

# ---- neighbour kick in calibration
# A neighbours log of one side whose comparator 0 decides q = 1 above THETA_V, every neighbour on SIDE; its fired
# flag at 1.8 ns after clk_g, the neighbours' at FIRED (ns after clk_g, comparators 5 .. 1)
proc neighbours_log {side theta_v fired {bracket 3e-3} {steps 8}} {
    set lo [expr {-$bracket}]
    set hi $bracket
    set text ""
    for {set step 1} {$step <= $steps} {incr step} {
        set mid [expr {($lo + $hi) / 2.0}]
        set q0 [expr {$mid > $theta_v ? 1 : 0}]
        append text "neighbours: $side $step vd = [format %.6g $mid]\n"
        append text "neighbours: $side $step clkg_fall = 2.16E-09\nneighbours: $side $step read = 9.75E-09\n"
        foreach k {5 4 3 2 1 0} t [concat $fired 1.8] {
            set q [expr {$k == 0 ? $q0 : $side}]
            append text "neighbours: $side $step q_$k = [expr {$q ? 1.8 : 1e-6}]\n"
            append text "neighbours: $side $step qb_$k = [expr {$q ? 1e-6 : 1.8}]\n"
            append text "neighbours: $side $step fired_$k = [format %.6g [expr {2.16e-9 + $t * 1e-9}]]\n"
        }
        if {$q0} { set hi $mid } else { set lo $mid }
    }
    return $text
}

test model-neighbours-1 {the tt log: comparator 0 at +0.645 mV against q = 1, -2.098 mV against q = 0} -body {
    set found [modelparams::figures [case_text model_neighbours_tt.txt] neighbours]
    set up [modelparams::neighbour_threshold $found 1 3e-3 8 1.8]
    set down [modelparams::neighbour_threshold $found 0 3e-3 8 1.8]
    list [format %.4f [expr {1e3 * [lindex $up 0]}]] [lindex $up 1] [format %.4f [expr {1e3 * [lindex $down 0]}]] \
        [lindex $down 1] [format %.4f [modelparams::neighbour_kick $up $down]]
} -result {0.6445 5.0 -2.0977 5.0 0.2742}

test model-neighbours-2 {known thresholds: -0.8 mV with three neighbours before, +0.4 mV with five} -body {
    set found [modelparams::figures "[neighbours_log 1 -0.0008 {1.0 1.6 1.7 1.9 2.0}][neighbours_log 0 0.0004 {1.0 1.1 1.2 1.3 1.4}]" neighbours]
    set up [modelparams::neighbour_threshold $found 1 3e-3 8 1.8]
    set down [modelparams::neighbour_threshold $found 0 3e-3 8 1.8]
    list [expr {abs([lindex $up 0] + 0.0008) < 1.2e-5}] [lindex $up 1] [expr {abs([lindex $down 0] - 0.0004) < 1.2e-5}] \
        [lindex $down 1] [format %.2f [modelparams::neighbour_kick $up $down]]
} -result {1 3.0 1 5.0 -0.15}

test model-neighbours-3 {the kick's sign follows the thresholds, in both orders} -body {
    list [format %.4f [modelparams::neighbour_kick {0.0005 5} {-0.0005 3}]] \
        [format %.4f [modelparams::neighbour_kick {-0.0005 3} {0.0005 5}]]
} -result {0.1250 -0.1250}

test model-neighbours-4 {a neighbour that decided against its tilted well is an error} -body {
    set text [regsub -line {^neighbours: 1 3 q_3 = \S+$} [case_text model_neighbours_tt.txt] {neighbours: 1 3 q_3 = 2e-06}]
    set text [regsub -line {^neighbours: 1 3 qb_3 = \S+$} $text {neighbours: 1 3 qb_3 = 1.8}]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 1 3e-3 8 1.8
} -returnCodes error -result {neighbours: comparator 3 decided q = 0 at step 3 of side 1}

test model-neighbours-5 {the sides swapped: every neighbour decided against the side} -body {
    set text [string map {"neighbours: 0 " "neighbours: 1 "} [neighbours_log 0 -0.0008 {1.0 1.6 1.7 1.9 2.0}]]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 1 3e-3 8 1.8
} -returnCodes error -result {neighbours: comparator 5 decided q = 0 at step 1 of side 1}

test model-neighbours-6 {a latch that never set is a missing decision} -body {
    set text [string map {"neighbours: 0 5 q_0 = " "neighbours: 0 5 q_0 = 1e-6 "} [neighbours_log 0 0.0004 {1.0 1.1 1.2 1.3 1.4}]]
    set text [regsub -line {^(neighbours: 0 5 q_0 = 1e-6) \S+$} $text {\1}]
    set text [regsub -line {^neighbours: 0 5 qb_0 = \S+$} $text {neighbours: 0 5 qb_0 = 2e-6}]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 0 3e-3 8 1.8
} -returnCodes error -match glob -result {neighbours: comparator 0 at step 5 of side 0: neither output rose*}

test model-neighbours-7 {a fired flag missing from the log is an error} -body {
    set text [regsub -line {^neighbours: 1 8 fired_2 = \S+\n} [case_text model_neighbours_tt.txt] ""]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 1 3e-3 8 1.8
} -returnCodes error -match glob -result {*no figure '1 8 fired_2'*}

test model-neighbours-8 {a garbled fired flag or a failed measure fails the extraction} -body {
    set garbled [regsub -line {^(neighbours: 1 4 fired_1 = )\S+$} [case_text model_neighbours_tt.txt] {\1}]
    set unmeasured "[case_text model_neighbours_tt.txt] meas tran tf when v(xseq.fired0)=0.9 rise=1 failed!\n"
    list [catch {modelparams::figures $garbled neighbours} message] $message \
        [catch {modelparams::figures $unmeasured neighbours} message] $message
} -result {1 {neighbours: garbled line 'neighbours: 1 4 fired_1 = '} 1 {ngspice: meas tran tf when v(xseq.fired0)=0.9 rise=1 failed!}}

test model-neighbours-9 {a difference that the decisions do not ask for is an error} -body {
    set text [string map {"neighbours: 0 4 vd = -0.001875" "neighbours: 0 4 vd = -0.000375"} [case_text model_neighbours_tt.txt]]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 0 3e-3 8 1.8
} -returnCodes error -match glob -result {neighbours: step 4 of side 0 at -0.3750 mV, the bisection asks for -1.8750 mV}

test model-neighbours-10 {a fired flag after the read is an error} -body {
    set text [regsub -line {^(neighbours: 1 2 fired_4 = )\S+$} [case_text model_neighbours_tt.txt] {\19.8E-09}]
    modelparams::neighbour_threshold [modelparams::figures $text neighbours] 1 3e-3 8 1.8
} -returnCodes error -result {neighbours: comparator 4 fired outside the conversion (step 2 of side 1)}

test model-neighbours-11 {no neighbour before comparator 0 on either side is an error} -body {
    modelparams::neighbour_kick {-0.0008 0.0} {0.0004 0.0}
} -returnCodes error -result {no neighbour fired before comparator 0}

test model-level-1 {levelled at 10 and 100 mV: +50 ps at and below 10 mV, none at 100 mV, half between} -body {
    set table {{1 10 31.6227766 100} {0.50 0.40 0.35 0.30} {0.52 0.41 0.35 0.30}}
    lmap column [lrange [modelparams::level_table $table {10 0.45} {100 0.30}] 1 2] {lmap t $column {format %.3f $t}}
} -result {{0.550 0.450 0.375 0.300} {0.570 0.460 0.375 0.300}}

test model-level-2 {levelling points in the wrong order are an error} -body {
    modelparams::level_table {{1 10 100} {0.5 0.4 0.3} {0.5 0.4 0.3}} {100 0.3} {10 0.45}
} -returnCodes error -match glob -result {levelling points*}

test model-level-3 {a levelling point outside the table is an error} -body {
    modelparams::level_table {{1 10 100} {0.5 0.4 0.3} {0.5 0.4 0.3}} {10 0.45} {300 0.2}
} -returnCodes error -match glob -result {*outside the table*}

# ---- noise, offsets, parameter file
test model-ktc-1 {kT/C of 400 fF at 27 C, both sides: 0.144 mV; four times the capacitance halves it} -body {
    list [format %.4f [modelparams::ktc_mv 400 27]] [format %.4f [modelparams::ktc_mv 1600 27]]
} -result {0.1439 0.0720}

test model-draw-1 {the named draw repeats, and scales with sigma} -body {
    set a [modelparams::draw_offsets 4711 6.7 6]
    set b [modelparams::draw_offsets 4711 13.4 6]
    list [expr {$a eq [modelparams::draw_offsets 4711 6.7 6]}] [llength $a] \
        [near [lindex $b 3] [expr {2.0 * [lindex $a 3]}]]
} -result {1 6 1}

test model-file-1 {the parameter file: header, comments and keys in the model's order} -body {
    modelparams::file_text {noise_mv 0.6 vref_v {0.9 0.3 0.6}} {{Generated by a test.}} {noise_mv {an estimate}}
} -result "# Generated by a test.\nvref_v              0.9 0.3 0.6\n# an estimate\nnoise_mv            0.6\n"

test model-file-2 {a parameter that is not a number is an error} -body {
    modelparams::file_text {noise_mv nan} {} {}
} -returnCodes error -match glob -result {*not a number*}

# ---- the model's run
test model-run-1 {the tt run: four records of 128, three chains, the calibration} -body {
    set run [modelparams::model_run [case_text model_run_tt.txt]]
    list [llength [dict get $run records sine_noise]] [llength [dict get $run records stair]] \
        [dict size [dict get $run chains]] [dict get $run calibration] [lindex [dict get $run records stair] 0]
} -result {128 128 3 590 {0 -0.590625 0}}

test model-run-2 {a run cut short is an error} -body {
    modelparams::model_run [case_text model_run_truncated.txt]
} -returnCodes error -match glob -result {*ended early*}

test model-run-3 {a garbled sample is an error} -body {
    modelparams::model_run [case_text model_run_garbled.txt]
} -returnCodes error -match glob -result {bad line*}

test model-run-4 {a calibration that did not finish is an error} -body {
    modelparams::model_run [case_text model_run_uncalibrated.txt]
} -returnCodes error -match glob -result {*did not finish*}

# ---- linearity from a ramp's histogram
proc ramp_counts {inner {ends 500}} { concat $ends $inner $ends }

test model-linearity-1 {equal counts: no DNL, no INL, no missing code} -body {
    set result [modelparams::histogram_linearity [ramp_counts [lrepeat 62 100]]]
    list [dict get $result dnl_max] [dict get $result inl_max] [dict get $result missing]
} -result {0.0 0.0 0}

test model-linearity-2 {a code that takes its neighbour's counts: DNL +1 and -1, INL 1, one code missing} -body {
    set inner [lrepeat 62 100]
    lset inner 30 200
    lset inner 31 0
    set result [modelparams::histogram_linearity [ramp_counts $inner]]
    list [format %.3f [dict get $result dnl_max]] [format %.3f [dict get $result inl_max]] [dict get $result missing] \
        [format %.3f [lindex [dict get $result dnl] 30]] [format %.3f [lindex [dict get $result dnl] 31]]
} -result {1.000 1.000 1 1.000 -1.000}

test model-linearity-3 {the INL builds up where codes are wide in one half and narrow in the other} -body {
    set inner [concat [lrepeat 31 110] [lrepeat 31 90]]
    format %.3f [dict get [modelparams::histogram_linearity [ramp_counts $inner]] inl_max]
} -result 3.100

test model-linearity-4 {a count that is not a count is an error} -body {
    modelparams::histogram_linearity [ramp_counts [concat [lrepeat 61 100] x]]
} -returnCodes error -match glob -result {*not a count*}

test model-records-1 {a records run cut short is an error} -body {
    modelparams::records_run "record: calibration 1 590\nrecord: trimmed 0 3 0.5\n" 0
} -returnCodes error -match glob -result {*ended early*}

test model-records-2 {a ramp without its counts is an error} -body {
    set text "record: calibration 1 590\n"
    foreach k {0 1 2 3 4 5} { append text "record: trimmed $k 1 0.25\n" }
    append text "record: end\n"
    list [dict get [modelparams::records_run $text 0] calibration] [catch {modelparams::records_run $text 1} message] $message
} -result {590 1 {0 code counts, 64 expected}}

# ---- residual offset after the power-on calibration
# A records run in calibration mode with the given {code theta_mv} of comparators 0 .. 5
proc calibration_output {trimmed} {
    set text "record: calibration 1 412\n"
    foreach k {0 1 2 3 4 5} pair $trimmed { append text "record: trimmed $k [lindex $pair 0] [lindex $pair 1]\n" }
    return "${text}record: end\n"
}

# Stands in for vvp: serves OUTPUTS one a run and keeps each run's plusargs
proc served_runner {outputs} {
    set ::served $outputs
    set ::plusargs {}
    return served_run
}
proc served_run {arguments} {
    lappend ::plusargs $arguments
    set ::served [lassign $::served output]
    return $output
}

set large {{-15 -3.5} {2 0.5} {-7 -2.9} {9 3.1} {-3 -1.0} {0 0.0}}
set small {{15 0.5} {-1 -0.5} {2 0.25} {-2 -0.25} {3 1.0} {-3 -1.0}}

test model-residual-1 {largest first: -3.5 mV on comparator 0 of the first draw, -2.9 under the limit and 3.1 over it} -body {
    set outputs [concat [list [calibration_output $large]] [lrepeat 19 [calibration_output $small]]]
    set residual [modelparams::calibration_residual [served_runner $outputs] {+period_ns=10.0} 6.7]
    list [format %.3f [dict get $residual largest_mv]] [format %.4f [dict get $residual mean_mv]] \
        [dict get $residual over] [dict get $residual ends]
} -result {3.500 0.6458 2 20}

test model-residual-2 {largest last: -3.5 mV on comparator 5 of the last draw} -body {
    set outputs [concat [lrepeat 19 [calibration_output $small]] [list [calibration_output [lreverse $large]]]]
    set residual [modelparams::calibration_residual [served_runner $outputs] {+period_ns=10.0} 6.7]
    list [format %.3f [dict get $residual largest_mv]] [format %.4f [dict get $residual mean_mv]] \
        [dict get $residual over] [dict get $residual ends]
} -result {3.500 0.6458 2 20}

test model-residual-3 {twenty runs in calibration mode, the draws of seeds 5101 to 5120 at the sigma given} -body {
    modelparams::calibration_residual [served_runner [lrepeat 20 [calibration_output $small]]] {+period_ns=10.0} 6.7
    set first [lindex $::plusargs 0]
    set last [lindex $::plusargs end]
    list [llength $::plusargs] [lrange $first 0 1] \
        [expr {[lindex $first 2] eq "+draw0=[format %.6f [lindex [modelparams::draw_offsets 5101 6.7 6] 0]]"}] \
        [expr {[lindex $last 7] eq "+draw5=[format %.6f [lindex [modelparams::draw_offsets 5120 6.7 6] 5]]"}]
} -result {20 {+period_ns=10.0 +mode=calibration} 1 1}

test model-residual-4 {a garbled threshold in one run fails the whole, naming its seed} -body {
    set garbled [string map {" 0.25\n" " 0.2x5\n"} [calibration_output $small]]
    set outputs [concat [lrepeat 6 [calibration_output $small]] [list $garbled] [lrepeat 13 [calibration_output $small]]]
    modelparams::calibration_residual [served_runner $outputs] {} 6.7
} -returnCodes error -match glob -result {draw of seed 5107: bad line 'record: trimmed 2 2 0.2x5'}

test model-residual-5 {a run cut short after five comparators fails} -body {
    set text [calibration_output $small]
    set cut [string range $text 0 [expr {[string first "record: trimmed 5" $text] - 1}]]
    modelparams::calibration_residual [served_runner [lrepeat 20 $cut]] {} 6.7
} -returnCodes error -match glob -result {draw of seed 5101: *ended early}

test model-residual-6 {five trimmed comparators before the end fail} -body {
    set text [string map {"record: trimmed 5 -3 -1.0\n" ""} [calibration_output $small]]
    modelparams::calibration_residual [served_runner [lrepeat 20 $text]] {} 6.7
} -returnCodes error -match glob -result {*5 comparators trimmed, 6 expected}

test model-residual-7 {a calibration that did not finish fails} -body {
    set unfinished [string map {"calibration 1 412" "calibration 0 2000"} [calibration_output $small]]
    modelparams::calibration_residual [served_runner [lrepeat 20 $unfinished]] {} 6.7
} -returnCodes error -result {draw of seed 5101: dibulk_cal did not finish in 2000 conversions}

test model-residual-8 {a vvp that fails fails the whole} -body {
    modelparams::calibration_residual {error "vvp failed: bad image"} {} 6.7
} -returnCodes error -result {draw of seed 5101: vvp failed: bad image}

test model-residual-9 {a code beyond +-15 is an error} -body {
    modelparams::records_run [calibration_output {{16 0.5} {0 0} {0 0} {0 0} {0 0} {0 0}}] 0
} -returnCodes error -match glob -result {bad line 'record: trimmed 0 16 0.5'}

test model-residual-10 {a comparator trimmed twice is an error} -body {
    modelparams::records_run [string map {"trimmed 1 " "trimmed 0 "} [calibration_output $small]] 0
} -returnCodes error -result {comparator 0 trimmed twice}

# ---- the lane model in calibration (Icarus)
set root [file dirname $here]
set conversion_image [file join [temporaryDirectory] model_conversion.vvp]
set lane_parameters [file join $here cases model_params_tt.txt]

# One calibration conversion of the model on the tt parameters (PARAMETERS, a file): each comparator's
# threshold from THETAS (mV, comparators 0 .. 5) and the plusargs EXTRA. Returns {bit fired_ns decided} of
# comparators 0 .. 5.
proc calibration_conversion {thetas extra {parameters {}}} {
    if {$parameters eq ""} { set parameters $::lane_parameters }
    if {![file exists $::conversion_image]} {
        exec iverilog -g2012 -o $::conversion_image [file join $::root model dibulk_lane.sv] \
            [file join $::root benches model dibulk_model_conversion.sv] 2>@1
    }
    set arguments [list +dibulk_params=$parameters {*}$extra]
    foreach k {0 1 2 3 4 5} theta $thetas { lappend arguments +theta$k=$theta }
    set result {}
    set ended 0
    foreach line [split [modelparams::run_vvp $::conversion_image $arguments] \n] {
        if {$line eq "conversion: end"} { set ended 1; continue }
        if {![string match "conversion: *" $line]} continue
        lassign [lrange $line 1 end] k bit fired decided
        if {$k != [llength $result]} { error "comparator $k out of order" }
        lappend result [list $bit [format %.4f $fired] $decided]
    }
    if {!$ended || [llength $result] != 6} { error "the conversion ended early" }
    return $result
}

# The calibration starts of the tt parameters (ns, comparators 0 .. 5)
proc calibration_starts {} {
    regexp -line {^calibration_start_ns\s+(.*)$} [case_text model_params_tt.txt] - starts
    return $starts
}

set neighbours_up {-0.9 -20 -20 -20 -20 -20}
set neighbours_down {0.9 20 20 20 20 20}

test model-lane-1 {calibration at 20 mV: each comparator fires from its own start, every bit kept} -body {
    set result [calibration_conversion [lrepeat 6 -20] {+kick=0}]
    set starts [calibration_starts]
    set decide {}
    foreach r $result start $starts { lappend decide [format %.3f [expr {[lindex $r 1] - $start}]] }
    list [lmap r $result {lindex $r 0}] [lmap r $result {lindex $r 2}] [llength [lsort -unique $decide]] \
        [format %.4f [expr {[lindex $result 0 1] - [lindex $result 5 1]}]]
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1} 1 0.0100}

test model-lane-2 {calibration: a start too late for the register loses that bit alone} -body {
    set result [calibration_conversion [lrepeat 6 -20] {+start2=9.0}]
    list [lmap r $result {lindex $r 0}] [lmap r $result {lindex $r 2}]
} -result {{1 1 0 1 1 1} {1 1 0 1 1 1}}

test model-lane-3 {the kick: five q = 1 decisions of 0.2 mV each move comparator 0 from -0.9 to +0.1 mV} -body {
    lmap kick {0.0 0.2 -0.2} {
        lindex [calibration_conversion $neighbours_up [list +start0=3.0 +kick=$kick]] 0 0
    }
} -result {1 0 1}

test model-lane-4 {the kick: q = 0 decisions move comparator 0 from +0.9 to -0.1 mV} -body {
    lmap kick {0.0 0.2 -0.2} {
        lindex [calibration_conversion $neighbours_down [list +start0=3.0 +kick=$kick]] 0 0
    }
} -result {0 1 0}

test model-lane-5 {the kick: a decision after comparator 0's own does not move it} -body {
    set before [calibration_conversion $neighbours_up {+start0=3.0 +kick=0.2}]
    set after [calibration_conversion $neighbours_up {+start0=3.0 +start5=5.0 +kick=0.2}]
    list [lindex $before 0 0] [lindex $after 0 0] [expr {[lindex $after 5 1] > [lindex $after 0 1]}]
} -result {0 1 1}

test model-lane-6 {a parameter file without the calibration kick fails} -body {
    set path [makeFile [regsub -line {^calibration_kick_mv .*\n} [case_text model_params_tt.txt] ""] model_params_no_kick.txt]
    calibration_conversion [lrepeat 6 -20] {} $path
} -cleanup {
    removeFile model_params_no_kick.txt
} -returnCodes error -match glob -result {vvp failed:*}

file delete $conversion_image
cleanupTests
