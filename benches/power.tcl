# power: the lane at 100 MS/s by block, each block's supply pins on a source of their own (a command bench)
#
# The deck simulates the lane as spice/dibulk_lane.spice draws it, rewritten by supplysplit::apart from the lane's
# own file so that each block's avdd pin has a supply of its own, so a change to the lane cannot leave this bench
# measuring an older circuit. Stimulus as the sine bench: 49.21875 MHz at -1 dBFS through 50 ohm, references and
# vcm through 10 ohm, trim codes 0. Power is averaged over conversions 2 to 17. A block's figure is vdd times its
# supply's average current; the references' figure is what vrefp, vrefn and vcm deliver.
# Prints p_NAME_mw for sequencer, bank, trim, samplers, cdacs, bias and references, and their sum p_total_mw;
# then the sequencer's share by rail, p_seq_NAME_mw: phases, stages (their always-on clock gates), drivers (the
# DAC drivers' avdd), gated (the logic behind the header, the replicas among it), dac (the DAC drivers' rail) and
# other (anything left on the sequencer's avdd pin, which should be nothing).
set here [file dirname [file normalize [info script]]]
source [file join $here lib supplysplit.tcl]
proc fail {msg} { puts stderr "power: $msg"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { fail "environment variable $v is not set (run through signoff)" }
}
set root [file dirname $here]
set dir $env(SIGNOFF_DIR)
set conversions 16

# the lane with each block's supply pins apart
set f [open [file join $root spice dibulk_lane.spice]]; set lane [read $f]; close $f
set blocks {bias seq sp sn dp dn bank trim}
set moves {}
foreach b $blocks { lappend moves [list x$b 1 avdd avdd_$b] }

# the sequencer's own rails: the always-on phases, the stages' always-on clock gates, the DAC drivers' avdd
# (their fpb inverters), the gated logic rail vg (stages, driver logic and replicas, flip-flops) and the DAC
# drivers' rail vdac
set rails {phases stages drivers gated dac}
set f [open [file join $root spice dibulk_sequencer.spice]]; set sequencer [read $f]; close $f
# in the order of rails, since the split subcircuit adds its new ports in the order of its moves
set sequencer_moves {{xph 1 avdd avdd_phases}}
foreach k {5 4 3 2 1 0} { lappend sequencer_moves [list xst$k 1 avdd avdd_stages] }
foreach k {5 4 3 2 1} { lappend sequencer_moves [list xdr$k 1 avdd avdd_drivers] }
lappend sequencer_moves {xhdr 1 avdd avdd_gated} {xhdac 1 avdd avdd_dac}
if {[catch {supplysplit::apart $sequencer dibulk_sequencer dibulk_sequencer_split $sequencer_moves} sequencer_split]} {
    fail $sequencer_split
}
set sequencer_ports [regsub -all {\n\+} $sequencer { }]
if {![regexp {\.subckt dibulk_sequencer ([^\n]*)} $sequencer_ports -> sequencer_ports]} { fail "no dibulk_sequencer" }
set count [llength $sequencer_ports]
regsub -all {\n\+} $lane { } lane
set rail_nets [lmap r $rails {set x seq_$r}]
if {![regsub {(\nxseq [^\n]*) dibulk_sequencer\n} $lane "\\1 [join $rail_nets] dibulk_sequencer_split\n" lane]} {
    fail "the lane has no instance xseq of dibulk_sequencer"
}
set i $count
foreach r $rails { lappend moves [list xseq [incr i] seq_$r avdd_seq_$r] }

if {[catch {supplysplit::apart $lane dibulk_lane dibulk_lane_split $moves} split]} { fail $split }
set f [open [file join $dir lane_split.spice] w]; puts -nonewline $f $sequencer_split$split; close $f

# Separate supplies rather than 0 V ammeters in series with avdd: with eight of those the transient stopped
# at its first steps (timestep too small in the sequencer), while the lane with one supply runs.
set meters {}
foreach b $blocks { append meters "Vm$b avdd_$b 0 {vdd}\n" }
foreach r $rails { append meters "Vmseq_$r avdd_seq_$r 0 {vdd}\n" }
set f [open [file join $dir power.sp] w]
puts $f "* power: the lane at 100 MS/s with each block's supply on its own ammeter
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$root/benches/clock.inc\"
.include \"$root/spice/dibulk_sequencer.spice\"
.include \"$root/spice/dibulk_trim_dac.spice\"
.include \"$dir/lane_split.spice\"
.param fs_mhz=100
.param tper={1u/fs_mhz}
.param t0={1.3*tper}
.param fin={63/128*fs_mhz*1meg}
.param apk=0.53476
${meters}Vrefp refp_s 0 0.9
Rrefp refp_s vrefp 10
Vrefn refn_s 0 0.3
Rrefn refn_s vrefn 10
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 10
Vsinp sp 0 SIN(0.6 {apk/2} {fin} 0 0 17)
Vsinn sn 0 SIN(0.6 {-apk/2} {fin} 0 0 17)
Rinp sp vinp 50
Rinn sn vinn 50
Vclk clk_s 0 PULSE(0 {vdd} {t0-track_share*tper} 50p 50p {track_share*tper-50p} {tper})
Rclk clk_s clk 50
Vpd pd 0 0
Vcal cal 0 0
Vtrim trim 0 0
* the lane's own avdd pin feeds no block once they are split off; it is tied to the bias block's supply
Xl avdd_bias 0 vinp vinn vrefp vrefn vcm clk pd cal
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ d5 d4 d3 d2 d1 d0 [join [lmap b $blocks {set x avdd_$b}]] [join [lmap r $rails {set x avdd_seq_$r}]]
+ dibulk_lane_split
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
.save v(avdd_seq) i(vrefp) i(vrefn) i(vvcm) [join [lmap b $blocks {set x i(vm$b)}]]
+ [join [lmap r $rails {set x i(vmseq_$r)}]]
.tran 50p {t0+([expr {$conversions + 2}]+0.7)*tper} 0 50p
.csparam tfrom={t0+1.7*tper}
.csparam tto={t0+([expr {$conversions + 1}]+0.7)*tper}
.control
run
meas tran vddv avg v(avdd_seq) from=\$&tfrom to=\$&tto
meas tran irp avg i(vrefp) from=\$&tfrom to=\$&tto
meas tran irn avg i(vrefn) from=\$&tfrom to=\$&tto
meas tran icm avg i(vvcm) from=\$&tfrom to=\$&tto
[join [lmap b $blocks {set x "meas tran i$b avg i(vm$b) from=\$&tfrom to=\$&tto"}] \n]
[join [lmap b $blocks {set x "let i$b = -i$b"}] \n]
[join [lmap r $rails {set x "meas tran iseq_$r avg i(vmseq_$r) from=\$&tfrom to=\$&tto"}] \n]
[join [lmap r $rails {set x "let iseq_$r = -iseq_$r"}] \n]
let p_sequencer_mw = vddv*(iseq + [join [lmap r $rails {set x iseq_$r}] { + }])*1e3
[join [lmap r $rails {set x "let p_seq_${r}_mw = vddv*iseq_$r*1e3"}] \n]
let p_seq_other_mw = vddv*iseq*1e3
let p_bank_mw = vddv*ibank*1e3
let p_trim_mw = vddv*itrim*1e3
let p_samplers_mw = vddv*(isp + isn)*1e3
let p_cdacs_mw = vddv*(idp + idn)*1e3
let p_bias_mw = vddv*ibias*1e3
let p_references_mw = (-0.9*irp - 0.3*irn - 0.6*icm)*1e3
let p_total_mw = p_sequencer_mw + p_bank_mw + p_trim_mw + p_samplers_mw + p_cdacs_mw + p_bias_mw + p_references_mw
echo \"p_sequencer_mw = \$&p_sequencer_mw\"
echo \"p_bank_mw = \$&p_bank_mw\"
echo \"p_trim_mw = \$&p_trim_mw\"
echo \"p_samplers_mw = \$&p_samplers_mw\"
echo \"p_cdacs_mw = \$&p_cdacs_mw\"
echo \"p_bias_mw = \$&p_bias_mw\"
echo \"p_references_mw = \$&p_references_mw\"
echo \"p_total_mw = \$&p_total_mw\"
[join [lmap r [concat $rails other] {set x "echo \"p_seq_${r}_mw = \$&p_seq_${r}_mw\""}] \n]
.endc
.end"
close $f

cd $dir
if {[catch {exec ngspice -b power.sp > ngspice.log 2>@1} err]} { fail "ngspice failed: $err (see [file join $dir ngspice.log])" }
set f [open ngspice.log]; set text [read $f]; close $f
if {[regexp -nocase {\nerror|fatal|timestep too small|failed} $text]} { fail "ngspice reported an error (see [file join $dir ngspice.log])" }
set names [concat {sequencer bank trim samplers cdacs bias references total} [lmap r [concat $rails other] {set x seq_$r}]]
foreach n $names {
    if {![regexp "\np_${n}_mw = (\[-+0-9.eE\]+)" $text -> value] || ![string is double -strict $value]} {
        fail "no figure p_${n}_mw in the simulation's output"
    }
    set p($n) $value
    puts [format "p_%s_mw = %.4f" $n $value]
}
# a block that draws nothing was not split off its supply
foreach n {sequencer bank trim samplers cdacs bias} {
    if {$p($n) <= 0} { fail "block $n draws [format %.4f $p($n)] mW: its supply was not split off" }
}
