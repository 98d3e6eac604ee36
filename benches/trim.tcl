# trim: the bulk trim of one comparator of the bank, one corner and mismatch sample per run (a command bench).
#
# Circuit: the comparator bank (the drawn bank's extraction, which signoff supplies as a cell), its
# comparator 0 trimmed by the trim string and one selector; the other five hold in reset with their wells on
# avdd. Each input is driven from a source through 50 ohm into 300 fF that stands for the top plates'
# capacitance; clk runs at 100 MHz (high for the track share of benches/clock.inc = reset, low for the rest =
# decide) through 50 ohm with 50 ps edges,
# and clr clears the SR latch in each reset phase (high from 0.2 ns after the clock rises until 0.3 ns
# before it falls). The trim bits and en_str are static, each through
# 50 ohm.
#
# Measurement (benches/lib/trimsearch.tcl): theta at codes 0, +15 and -15 by bisection on the differential
# input; the search of the calibration engine with the inputs at vcm (five offset-binary steps, one decision
# each, then the sixth step at v* + 1, whose two thresholds are bisected from a bracket around zero); the
# residual |theta| at the result. Each decision is one transient from the operating point at its code and
# input, so the wells start settled; well settling after a code change is the wake-up bench's, not this one's.
# A decision follows the operating point directly (0 cycles before it) at a corner where the kick that
# periodic decisions leave on a well moves theta by under a tenth of a step; elsewhere a search step waits 12
# cycles and a bisection decision 1 cycle, as the first cut did. The kick is measured once a corner by the
# same script with the argument `kick` (bench trimkick, make blocks) and recorded in the table below.
# Prints: range_mv, residual_mv, trim_code, theta0_mv, theta_p15_mv, theta_m15_mv, decisions, settle_cycles.
# With `kick`: kick_p15_mv, kick_m15_mv (theta after 12 cycles of decisions at the same input, less theta
# from the operating point, at codes +15 and -15), step_mv (range over 15 codes) and kick_step_ratio.
# One ngspice process in pipe mode serves the whole sample, so the models are read once and the mismatch
# draw of the sample holds for every decision. Any ngspice error, a missing or garbled answer or an undecided
# latch ends the run with exit status 1.
set here [file dirname [file normalize [info script]]]
source [file join $here lib trimsearch.tcl]

proc fail {msg} { puts stderr "trim: $msg"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($v)]} { fail "environment variable $v is not set (run through signoff)" }
}
set root [file dirname $here]
set mode [lindex $argv 0]
if {$mode ni {{} kick}} { fail "unknown argument '$mode' (none, or kick)" }
# The kick of periodic decisions on a well against a tenth of a step, measured once a corner (trimkick bench,
# schematic bank, nominal devices), decides whether decisions may follow the operating point directly:
# corner -> cycles before a search step's decision and before a bisection's decision. A corner not in the
# table keeps the first cut's 12 and 1. Measured on the lane's comparator (trimkick, schematic bank, 20 % track):
# the kick moves theta by 0.35 (tt, 20 ps step), 0.23 (ss_cold) and 0.57 (ff_hot, both at the 40 ps step) of a
# step, more than a tenth at every corner, so no corner is in the table and every decision keeps its settle.
set settle_by_corner {}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {}}]
if {[dict exists $settle_by_corner $corner]} {
    lassign [dict get $settle_by_corner $corner] ::trimsearch::settle_cycles ::trimsearch::point_cycles
} else {
    set ::trimsearch::settle_cycles 12; set ::trimsearch::point_cycles 1
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set trimmed 0          ;# the comparator of the bank under trim (xc0)
set period 10e-9       ;# 100 MHz
set t_first 1e-9       ;# the first falling clk edge: the operating point is the reset state, 1 ns more of it
set t_read 2e-9        ;# q is read 2 ns after a falling edge (a decision takes under 0.7 ns at ss_cold)
# Largest time step. The latch regenerates in about 100 ps: at 0.1 ns a +4 mV input was misread. At 40 ps every
# threshold of a nominal sample matched the 20 ps figure within one bisection step (49 uV; theta at 0, +15, -15
# at tt, ss_cold and ff_hot, schematic bank), for 60 % of the CPU time; 60 and 80 ps moved them by up to 0.1 mV.
set tstep 40e-12

set taps [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set x tap$k}]]
set wl {}; set wr {}; set clkc {}; set outp {}; set outn {}; set q {}; set qb {}
foreach k {5 4 3 2 1 0} {
    if {$k == $trimmed} {
        lappend wl wl$k; lappend wr wr$k; lappend clkc clk
    } else {
        lappend wl avdd; lappend wr avdd; lappend clkc clkhold
    }
    lappend outp outp$k; lappend outn outn$k; lappend q q$k; lappend qb qb$k
}
set deck [open [file join $dir trim.sp] w]
puts $deck "* trim: comparator $trimmed of the bank with the trim string and its selector
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/benches/clock.inc\"
Vdd avdd 0 {vdd}
* inputs: source, 50 ohm, 300 fF of top plates a side
Vip sp 0 0.6
Vin sn 0 0.6
Rip sp inp 50
Rin sn inn 50
Cip inp 0 300f
Cin inn 0 300f
* clock of the trimmed comparator (high = reset) and clr of the SR latches; the other five held in reset
Vck ck 0 PULSE({vdd} 0 $t_first 50p 50p {(1-track_share)*$period - 50e-12} $period)
Rck ck clk 50
Vcl cl 0 PULSE({vdd} 0 [expr {$t_first - 0.3e-9}] 50p 50p {(1-track_share)*$period + 0.5e-9} $period)
Rcl cl clr 50
Vhd hd 0 {vdd}
Rhd hd clkhold 50
* string enable and trim bits, static, through 50 ohm
Ven en 0 {vdd}
Ren en en_str 50
Vs vs 0 0
Rs vs s 50
Vm3 vm3 0 0
Rm3 vm3 m3 50
Vm2 vm2 0 0
Rm2 vm2 m2 50
Vm1 vm1 0 0
Rm1 vm1 m1 50
Vm0 vm0 0 0
Rm0 vm0 m0 50
Xstr avdd 0 en_str $taps dibulk_trim_string
Xsel avdd 0 $taps s m3 m2 m1 m0 wl$trimmed wr$trimmed dibulk_trim_select
Xb avdd 0 inp inn $wl $wr $clkc clr $outp $outn $q $qb dibulk_comparator_bank
* next-stage loads of the trimmed comparator: the sequencer's valid gate and the DAC driver, about 5 fF each
Cop outp$trimmed 0 5f
Con outn$trimmed 0 5f
Cq q$trimmed 0 5f
Cqb qb$trimmed 0 5f
.save v(q$trimmed)
.end"
close $deck

cd $dir
set log [open [file join $dir ngspice.log] w]
if {[catch {open "|ngspice -p trim.sp 2>@1" r+} ng]} { fail "cannot start ngspice: $ng" }
fconfigure $ng -buffering line
set n 0
set code_now {}
proc send {cmd} { global ng log; puts $log "> $cmd"; puts $ng $cmd }
proc ask {} {
    global ng log n
    incr n
    flush $ng
    return [::trimsearch::read_answer $ng TRIMQ$n $log]
}
# One decision: code, differential input, cycles before it.
proc ngdecide {code vdiff settle} {
    global vdd period t_first t_read tstep code_now trimmed
    if {$code ne $code_now} {
        lassign [::trimsearch::bits $code] s m
        send "alter vs dc = [expr {$s * $vdd}]"
        foreach b {3 2 1 0} { send "alter vm$b dc = [expr {(($m >> $b) & 1) * $vdd}]" }
        set code_now $code
    }
    send "alter vip dc = [expr {0.6 + $vdiff / 2.0}]"
    send "alter vin dc = [expr {0.6 - $vdiff / 2.0}]"
    set tq [expr {$t_first + $settle * $period + $t_read}]
    send "tran $tstep [expr {$tq + 0.1e-9}]"
    send "meas tran qv find v(q$trimmed) at=$tq"
    send "echo TRIMQ[expr {$::n + 1}] \$&qv"
    send "destroy all"
    return [::trimsearch::level [ask] $vdd]
}
set t0 [clock milliseconds]
if {[catch {
    send "echo TRIMQ1 1"
    ask
    if {$mode eq "kick"} {
        set ::trimsearch::point_cycles 0
        set thp [::trimsearch::theta ::ngdecide 15]
        set thn [::trimsearch::theta ::ngdecide -15]
        set th0 [::trimsearch::theta ::ngdecide 0]
        set kp [::trimsearch::kick ::ngdecide 15 12]
        set kn [::trimsearch::kick ::ngdecide -15 12]
    } else {
        set r [::trimsearch::measure ::ngdecide]
    }
} err]} {
    catch {close $ng}
    fail $err
}
send "quit"
flush $ng
catch {close $ng}
close $log
if {$mode eq "kick"} {
    set step [expr {[::trimsearch::range_mv $th0 $thp $thn] / 15.0}]
    set worst [expr {1e3 * max(abs($kp), abs($kn))}]
    puts "kick_p15_mv = [format %.4f [expr {1e3 * $kp}]]"
    puts "kick_m15_mv = [format %.4f [expr {1e3 * $kn}]]"
    puts "step_mv = [format %.4f $step]"
    puts "kick_step_ratio = [format %.4f [expr {$worst / $step}]]"
    puts "decisions = [expr {$n - 1}]"
    exit 0
}
puts "range_mv = [format %.3f [dict get $r range_mv]]"
puts "residual_mv = [format %.3f [dict get $r residual_mv]]"
puts "trim_code = [dict get $r code]"
puts "theta0_mv = [format %.3f [dict get $r theta0_mv]]"
puts "theta_p15_mv = [format %.3f [dict get $r thetap_mv]]"
puts "theta_m15_mv = [format %.3f [dict get $r thetan_mv]]"
puts "decisions = [expr {$n - 1}]"
puts "settle_cycles = $::trimsearch::settle_cycles"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
