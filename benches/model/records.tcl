# records: the model's records too long for CI, at each corner: `linearity` (DNL and INL from a slow ramp of 256
# samples a code, after the power-on calibration, with the estimated noise) or `calibration` (the power-on
# calibration on 20 mismatch samples, each a fixed draw of offsets at the corner's sigma, and the residual
# thresholds). Each corner's parameters come from a fresh model bench run (signoff sim, into OUT/CORNER). The
# results go into their section of doc/model.md, with the run.
# Usage: tclsh benches/model/records.tcl linearity|calibration OUT
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches lib modelparams.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

lassign $argv mode out
if {$mode ni {linearity calibration} || $out eq ""} { fail "usage: records.tcl linearity|calibration OUT" }
foreach tool {signoff iverilog vvp git} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
set corners {tt ss_cold ff_hot}
set offset_sigma_mv {tt 6.7 ss_cold 7.7 ff_hot 8.2}
set offset_draw_seed 4711
set ramp_samples [expr {64 * 256}]
set model_noise_seed 2207
set period_ns 10.0
cd $root
file mkdir $out

# track share of the lane's clock
set channel [open benches/clock.inc]
set clock_text [read $channel]
close $channel
if {![regexp {\.param\s+track_share\s*=\s*([0-9.]+)} $clock_text - track_share]} { fail "no track_share in benches/clock.inc" }
set track_ns [expr {$track_share * $period_ns}]

set image [file join $out model_records.vvp]
if {[catch {exec iverilog -g2012 -o $image model/dibulk_lane.sv rtl/dibulk_cal.sv benches/model/dibulk_model_records.sv 2>@1} message]} {
    fail "iverilog failed: $message"
}

set rows {}
foreach corner $corners {
    set params [file join $out $corner spec model $corner model_params.txt]
    file delete -force [file join $out $corner]
    puts "records: the model bench at $corner"

    # signoff sim also exits non-zero where a row is missed (model_sndr at ss_cold), so the bench's own output
    # tells whether it ran to its end
    catch {exec signoff sim signoff/dibulk.toml model --corner $corner --out [file join $out $corner] >@stdout 2>@1}
    set log [file join $out $corner spec model $corner command.log]
    if {[catch {open $log} channel]} { fail "the model bench left no $log at $corner" }
    set text [read $channel]
    close $channel
    if {![regexp -line {^sndr_quiet_db = } $text] || ![file exists $params]} { fail "the model bench failed at $corner (see $log)" }
    set sigma [dict get $offset_sigma_mv $corner]
    set arguments [list +dibulk_params=$params +dibulk_seed=$model_noise_seed +period_ns=$period_ns +track_ns=$track_ns]
    if {[catch {
        if {$mode eq "linearity"} {
            set draw [modelparams::draw_arguments [modelparams::draw_offsets $offset_draw_seed $sigma 6]]
            set output [modelparams::run_vvp $image [concat $arguments +mode=ramp +ramp_samples=$ramp_samples $draw]]
            set run [modelparams::records_run $output 1]
            set result [modelparams::histogram_linearity [dict get $run counts]]
            lappend rows [format "| %s | %.2f | %.2f | %d | %d |" $corner [dict get $result dnl_max] \
                [dict get $result inl_max] [dict get $result missing] [dict get $run calibration]]
        } else {
            set residual [modelparams::calibration_residual [list modelparams::run_vvp $image] $arguments $sigma]
            lappend rows [format "| %s | %.1f | %.3f | %.3f | %d | %d |" $corner $sigma [dict get $residual mean_mv] \
                [dict get $residual largest_mv] [dict get $residual over] [dict get $residual ends]]
        }
    } message]} { fail "$corner: $message" }
}

# The section of doc/model.md
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- model rtl benches/model benches/model.tcl benches/lib/modelparams.tcl xschem spice]] ne "" ? " with uncommitted changes" : ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set run "Written by \`make $mode\` (benches/model/records.tcl) on $date, commit $commit$dirty."
if {$mode eq "linearity"} {
    set section [list $run \
        "Each corner's parameters come from its model bench run. The model is calibrated at power-on from the offset" \
        "draw of seed $offset_draw_seed, then converts a ramp of $ramp_samples samples from 2 LSB below the full scale to" \
        "2 LSB above it, with the estimated noise." "" \
        "| corner | largest DNL (LSB) | largest INL (LSB) | inner codes missing | calibration (conversions) |" \
        "|---|---|---|---|---|" {*}$rows]
} else {
    set seed_base $modelparams::calibration_seed_base
    set samples $modelparams::calibration_samples
    set limit_mv $modelparams::residual_limit_mv
    set section [list $run \
        "Each corner's parameters come from its model bench run. dibulk_cal calibrates the model at power-on, with the" \
        "estimated noise, for $samples offset draws a corner (seeds [expr {$seed_base + 1}] to\
        [expr {$seed_base + $samples}], six comparators each)." \
        "The residual is the threshold at the final code." "" \
        "| corner | offset sigma (mV) | mean residual (mV) | largest residual (mV) | above $limit_mv mV | at code +-15 |" \
        "|---|---|---|---|---|---|" {*}$rows]
}
puts [join $section \n]
set doc doc/model.md
if {[catch {open $doc} channel]} { fail "cannot read $doc" }
set text [read $channel]
close $channel
set begin "<!-- $mode: begin -->"
set end "<!-- $mode: end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} { fail "$doc has no section between '$begin' and '$end'" }
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $section \n]\n[string range $text $last end]"
set channel [open $doc w]
puts -nonewline $channel $text
close $channel
