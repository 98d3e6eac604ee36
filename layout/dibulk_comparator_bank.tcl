# dibulk_comparator_bank: the drawn comparator bank. Six dibulk_comparator cells side by side on the shared
# top-plate route (inp, inn). Devices come from the kit's own generators (magic::gencell_makecell); wires,
# wells and taps are placed by hand. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dibulk_comparator_bank.tcl
# It writes build/layout/dibulk_comparator_bank.mag and its subcells there.
#
# Floorplan of one comparator (x = 0 is its axis; the latch is mirrored about it), top to bottom:
#   wl bar, wr bar (m2)          the well ports; wl and wr climb to them on m3 over the dummies beside
#                                the gap between the wells (mirror images about it)
#   s inp s inn s (m2)           the top plates, each between two avss shields, the length of the bank
#   wl bridge (n-well)           joins the two wl blocks of the pair around the wr well (one wl well)
#   pair row                     Dl M1A Dl | Dr M2A Dr M2B Dr | Dl M1B Dl: ABBA, M1 in the wl well, M2 in
#                                the wr well, a shorted dummy on each side of every input device
#   well taps (wl, wr)           one strip under each block, the dummies tied to them in li
#   tail xp xn tail (m2)         xn and xp run the same span between two tail tracks (0.5 um from them,
#                                0.3 um from each other); every drain of the pair drops past both, every
#                                source of M3/M4 climbs past both (equal metal)
#   P row (avdd n-well)          MTl Dp M3 M4 Dp MTr: M3 and M4 side by side on the axis, a dummy 0.5 um
#                                outside each, the tail switch MT in two halves outermost, where the clock
#                                climbs; the row's n-tap above it, its avdd rail on metal4
#   cross-coupling               two short metal2 straps (outn over outp) between the gate contacts of the
#                                P and N rows, each from its column's drain to the other column's li gate
#                                strap, which lies inside the drains
#   N row (substrate)            Dn MR3/MR2 M6 | M5 MR1/MR4 Dn: M6 under M3 and M5 under M4, drain under
#                                drain (two inverter columns, outp in and outn out at the left), the resets
#                                beside them one over the other, their gates on li bars fed at +-Xt
#   substrate tap                avss rail, with the clock's bar over it on metal3
#   SR latch                     NOR latch, N above P, one gate column for each N and P pair; the input
#                                columns (outn, outp) innermost under the drops from M6 and M5, their PMOS
#                                raised to meet their NMOS; dummies at both ends of both rows
#   clr, avss, avdd (m2 rails)   the length of the bank
#
# Parasitics were cut where the extraction showed them to slow the decision: the clock climbs outside the
# latch instead of along its axis, the outputs reach the SR latch straight down, short gate straps and a
# compact P-N gap, the resets beside their nodes, narrow drops and tracks, the avdd rail away from the tail.

# ---- sizes (um), from the comparator's schematic; dummies take their row's input device's size ----
set in_w 2;    set in_l 0.5;   set in_nf 1     ;# M1A M1B M2A M2B (pfet_01v8_lvt), each half of a side
set lp_w 6;    set lp_l 0.35;  set lp_nf 2     ;# M3 M4 (pfet_01v8_lvt); two 3 um fingers, sources outside,
                                               ;# the drain between them
set ln_w 2;    set ln_l 0.15                   ;# M5 M6 (nfet_01v8_lvt)
set rs_w 0.42; set rs_l 0.15                   ;# MR1..MR4 reset switches (nfet_01v8)
set mt_w 4;    set mt_l 0.15                   ;# MT, the tail switch (pfet_01v8): two halves of mt_w/2
                                               ;# mirrored about the axis, outside M3 and M4 and their
                                               ;# dummies, so that the tail sees the same metal from both
                                               ;# sides of the pair; LVS merges the halves
set sp_w 1;    set sp_l 0.15                   ;# MLP1..MLP5, SR latch PMOS (pfet_01v8)
set sn_w 0.42; set sn_l 0.15                   ;# MLN1..MLN5, SR latch NMOS (nfet_01v8)
set ncomp 6                                    ;# comparators, xc5 (left) .. xc0 (right)

set out build/layout
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }   ;# start from nothing: load would read an old cell
snap internal
units internal
drc off

# ---- geometry helpers (internal units: 1 um = 200) ----
set xo 0   ;# x offset of the comparator being drawn; every helper below adds it
proc p {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::xo}]; set x2 [expr {$x2 + $::xo}]
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# contact stacks, centred at (x, y); each pad meets its metal's enclosure rules
proc mcon {x y} {
    p li [expr {$x-17}] [expr {$y-25}] [expr {$x+17}] [expr {$y+25}]
    p mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    p m1 [expr {$x-29}] [expr {$y-23}] [expr {$x+29}] [expr {$y+23}]
}
# the same with its li pad lying along x (onto a gate contact's pad)
proc mconh {x y} {
    p li [expr {$x-25}] [expr {$y-17}] [expr {$x+25}] [expr {$y+17}]
    p mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    p m1 [expr {$x-29}] [expr {$y-23}] [expr {$x+29}] [expr {$y+23}]
}
proc via1 {x y} {
    p m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    p m2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    p via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc via3 {x y} {
    p m3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    p m4 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    p via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}
proc via2 {x y} {
    p m2 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
    p m3 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
    p via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2; w is the full width
proc hw {layer y x1 x2 w} { p $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 w} { p $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
set W1 46   ;# m1 drop width, as the generators' contact stripes
set W2 40   ;# m2 track width
set W3 60   ;# m3 width

# ---- devices: one generated cell per size; its contacts are read back from the cell it wrote ----
# geom(cell,sd): the diffusion contacts left to right, geom(cell,gc): the poly contacts, geom(cell,bb): the
# diffusion's extent, all relative to the cell's origin.
proc dev {type args} {
    global geom
    set g [magic::gencell_makecell sky130::$type {*}$args guard 0]
    if {[info exists geom($g,bb)]} { return $g }
    load $g
    save $g
    set sect ""
    set sd {}; set gc {}; set nb 0; set nt 0; set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set f [open $g.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sect]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        if {$sect in {pdiffc ndiffc}} { lappend sd [list $x1 $y1 $x2 $y2] }
        if {$sect eq "polycont"} { lappend gc [list $x1 $y1 $x2 $y2] }
        if {$sect eq "nwell"} { set nb [expr {min($nb,$y1)}]; set nt [expr {max($nt,$y2)}] }
        if {[regexp {diff$|mos} $sect] && ![regexp {c$} $sect]} {
            set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
            set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
        }
    }
    close $f
    set geom($g,sd) [lsort -integer -index 0 $sd]
    set geom($g,gc) [lsort -integer -index 0 $gc]
    set geom($g,bb) [list $bx1 $by1 $bx2 $by2]
    set geom($g,nb) $nb
    set geom($g,nt) $nt
    return $g
}
# place cell g with its origin at (x, y) in the edit cell; returns nothing
proc place {g x y name} {
    set x [expr {$x + $::xo}]
    box values $x $y $x $y
    getcell $g child 0 0 parent $x $y
    identify $name
}
# absolute positions of a placed device's contacts: sdx = x centres of its diffusion contacts,
# sdy = {bottom top} of the contact stripes, gcy = {bottom top} of its poly contact(s)
proc sdx {g x} { global geom; set r {}; foreach c $geom($g,sd) { lappend r [expr {$x + ([lindex $c 0]+[lindex $c 2])/2}] }; return $r }
proc sdy {g y} { global geom; set c [lindex $geom($g,sd) 0]; return [list [expr {$y+[lindex $c 1]}] [expr {$y+[lindex $c 3]}]] }
proc gcx {g x} { global geom; set r {}; foreach c $geom($g,gc) { lappend r [expr {$x + ([lindex $c 0]+[lindex $c 2])/2}] }; return $r }
proc gcy {g y} { global geom; set c [lindex $geom($g,gc) 0]; return [list [expr {$y+[lindex $c 1]}] [expr {$y+[lindex $c 3]}]] }
proc bb {g} { global geom; return $geom($g,bb) }

# ---- the kit's cells for every device of one comparator ----
# active devices keep the generators' metal1 on their contacts; dummies keep only li, so that metal1 drops
# of their neighbours may pass; gates face the tracks that they reach. The pair, M3, M4, M5 and M6 keep only
# li on their contact stripes (metal1 beside metal1 across each gate couples xn, xp and the outputs to their
# neighbours): each stripe takes its metal1 at the end that it leaves by
proc pf {args} { return [dev sky130_fd_pr__pfet_01v8_lvt {*}$args] }
set gP   [pf w $in_w l $in_l nf $in_nf topc 1 botc 0 viasrc 0 viadrn 0]
set gPd  [pf w $in_w l $in_l nf $in_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set gLP  [pf w [expr {double($lp_w)/$lp_nf}] l $lp_l nf $lp_nf topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set gLPd [pf w [expr {double($lp_w)/$lp_nf}] l $lp_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set gMT  [dev sky130_fd_pr__pfet_01v8 w [expr {$mt_w/2.0}] l $mt_l nf 1 topc 0 botc 1]
set gLN  [dev sky130_fd_pr__nfet_01v8_lvt w $ln_w l $ln_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set gRb  [dev sky130_fd_pr__nfet_01v8 w $rs_w l $rs_l nf 1 topc 0 botc 1 viagate 0]
set gRd  [dev sky130_fd_pr__nfet_01v8 w $rs_w l $rs_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set gSN  [dev sky130_fd_pr__nfet_01v8 w $sn_w l $sn_l nf 1 topc 0 botc 1 viagate 0]
set gSP  [dev sky130_fd_pr__pfet_01v8 w $sp_w l $sp_l nf 1 topc 1 botc 0 viagate 0]
set gSNd [dev sky130_fd_pr__nfet_01v8 w $sn_w l $sn_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set gSPd [dev sky130_fd_pr__pfet_01v8 w $sp_w l $sp_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

load dibulk_comparator_bank
cellname filepath dibulk_comparator_bank .

# ---- vertical plan (internal units, y = 0 at the pair row's device origin) ----
set pr [bb $gP]
set hw [expr {([lindex $pr 2]-[lindex $pr 0])/2}]   ;# half a pair device's diffusion
set pp [expr {2*$hw + 54}]                            ;# pair pitch: diffusion spacing 0.27 um
set nws 254                                           ;# n-well spacing between wells of different nets, 1.27 um
set wrh [expr {2*$pp + $hw + 36}]                     ;# wr well half width (n-well encloses pdiff by 0.18 um)
set xDi [expr {$wrh + $nws + 36 + $hw}]               ;# inner wl dummy
set xM1 [expr {$xDi + $pp}]
set xDo [expr {$xM1 + $pp}]
set xh  [expr {$xDo + $hw + 36}]                      ;# half width of the column (the wl well's outer edge)
set pitch [expr {2*$xh + $nws}]
set pitch [expr {(($pitch + 99)/100)*100}]
set ydt [lindex $pr 3]; set ydb [lindex $pr 1]
# the wl bridge and the buses above the pair row
set wtop $geom($gP,nt)                                ;# top of the wr well (the generated well's edge)
set brb  [expr {$wtop + $nws}]                        ;# wl bridge bottom
set brt  [expr {$brb + 168}]                          ;# wl bridge top (n-well width 0.84 um)
set yS0 [expr {$brt + 64}]; set yINN [expr {$yS0 + 100}]; set yS1 [expr {$yS0 + 200}]
set yINP [expr {$yS0 + 300}]; set yS2 [expr {$yS0 + 400}]
set yWL [expr {$yS2 + 150}]; set yWR [expr {$yWL + 120}]; set ytop [expr {$yWR + 80}]
set Wo 28                                             ;# outn and outp tracks at metal2's minimum width: they
                                                      ;# carry no dc current
# well taps under the pair row
set ntt [expr {$ydb - 54}]; set ntb [expr {$ntt - 90}]; set ntc [expr {($ntt + $ntb)/2}]
set wbot [expr {$ntb - 36}]
# tracks between the pair and the P row: tail, xp, xn, tail; the tail 0.5 um from xp and xn (the tail's
# coupling slows the decision, xp's and xn's to each other does not)
set yT0 [expr {$wbot - 24}]; set yTa [expr {$yT0 - 130}]; set yTb [expr {$yTa - 90}]; set yT0b [expr {$yTb - 130}]
# P row
set pwt [expr {min($yT0b - 30, $wbot - $nws)}]         ;# P-row n-well top
set ptt [expr {$pwt - 36}]; set ptb [expr {$ptt - 90}]; set ptc [expr {($ptt + $ptb)/2}]
set ypt [expr {$ptb - 54}]                             ;# P-row diffusion tops
# The latch is drawn as two inverter columns about the axis: M3 over M6 (outp in, outn out) left, M4 over
# M5 right, each drain straight under the other, so that outn and outp are a few um of metal each
set Xm 190                                            ;# M3/M4 centres: their diffusions 0.27 um apart
set Xn [expr {$Xm - 44}]                              ;# M5/M6 centres: the outer (drain) contact under the
                                                      ;# drain of M3/M4, the inner one the source
set Xg 90                                             ;# the gate strap of each column (li), inside its drain
set Xpd 540                                           ;# P-row dummies, 0.5 um from M3 and M4
set Xt 780                                            ;# MT halves, the outer devices of the P row, where the
                                                      ;# clock climbs
set Xr 352                                            ;# MR3 over MR2 (MR4 over MR1), next to M6 (M5), 0.3 um
                                                      ;# apart: MR3's drain under M3's outer source
set Xdn 960                                           ;# N-row dummies, outside the clock's climb
proc top_of {g} { return [lindex [bb $g] 3] }
proc bot_of {g} { return [lindex [bb $g] 1] }
set yLP [expr {$ypt - [top_of $gLP]}]
set ysbm [lindex [sdy $gLP $yLP] 0]                   ;# bottom of M3/M4's contact stripes
set yft [expr {$ysbm + 25}]                           ;# the feet of M3/M4's stripes (drain, outer source)
set yLPd [expr {$ypt - [top_of $gLPd]}]
set yMT [expr {$ypt - [top_of $gMT]}]
set pwb [expr {min($yLP + $geom($gLP,nb), $yLPd + $geom($gLPd,nb), $yMT + $geom($gMT,nb))}]
# MT's gates (at its bottom), where the clock arrives on metal3 at +-Xt
set yMTg [expr {$yMT + ([lindex [gcy $gMT 0] 0] + [lindex [gcy $gMT 0] 1])/2}]
# the cross-coupling under the P row: outn's strap (A) at the level of the P row's gate contacts, outp's (B)
# 0.37 um under it, metal2 at minimum width; each runs from its own column's drain to the other column's
# gate strap
set yA [expr {[lindex [gcy $gLP $yLP] 0] + 11}]; set yB [expr {$yA - 74}]
# N row (gates up), 0.34 um and more from the P row's well; its gate contacts' poly 0.21 um under the P
# row's (each poly pad reaches 0.08 um past its contact; the N row's contacts sit 0.36 um above its diffusion)
set ynt [expr {min([lindex [gcy $gLP $yLP] 0] - 16 - 42 - 88, $pwb - 68)}]
set yNg [expr {$ynt + 55}]                            ;# the gate contacts of M5 and M6
set yOD [expr {$ynt - 42}]                            ;# where the drops from M3/M4 reach the drains of M6/M5
set yLN [expr {$ynt - [top_of $gLN]}]; set yR [expr {$ynt - [top_of $gRb]}]
set ynb [expr {$yLN + [bot_of $gLN]}]                 ;# the N row's bottom (M5, M6)
set yRb [expr {$ynb - [bot_of $gRb]}]                 ;# MR2/MR1, bottom-aligned, their gates under them
# the substrate tap, far enough under MR2/MR1's gate contacts for their poly, li and the clock's vias
set stt [expr {$ynb - 140}]; set stb [expr {$stt - 90}]; set stc [expr {($stt + $stb)/2}]
set ysnt [expr {$stb - 120}]
set ySN [expr {$ysnt - [top_of $gSN]}]
set snpad [lindex [gcy $gSN $ySN] 0]
set yG1 [expr {$snpad - 90}]; set yG2 [expr {$yG1 - 100}]; set yG3 [expr {$yG2 - 100}]; set yG4 [expr {$yG3 - 100}]
set sppad [expr {$yG4 - 90}]
set ySP [expr {$sppad - [lindex $geom($gSP,gc) 0 3]}]
set yspb [expr {$ySP + [bot_of $gSP]}]
set sptt [expr {$yspb - 54}]; set sptb [expr {$sptt - 90}]; set sptc [expr {($sptt + $sptb)/2}]
set ybot [expr {$sptb - 36}]

# an n-tap (nsd) or p-tap (psd) strip from x1 to x2 between yb and yt, with its li
proc tap {type x1 x2 yb yt} {
    set yc [expr {($yb + $yt)/2}]
    if {$type eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    p $d $x1 $yb $x2 $yt
    p $c [expr {$x1+18}] [expr {$yc-17}] [expr {$x2-18}] [expr {$yc+17}]
    p li [expr {$x1+2}] [expr {$yc-17}] [expr {$x2-2}] [expr {$yc+17}]
}
# tie a li-only dummy's contacts and gate together (bar at its gate contact) and down or up to yto in li
proc dummy_tie {g x y yto} {
    set gy [gcy $g $y]; set sy [sdy $g $y]
    set sx [sdx $g $x]
    set gb [lindex $gy 0]; set gt [lindex $gy 1]
    p li [expr {[lindex $sx 0]-17}] $gb [expr {[lindex $sx end]+17}] $gt
    foreach s $sx {
        p li [expr {$s-17}] [expr {min($gb,[lindex $sy 0])}] [expr {$s+17}] [expr {max($gt,[lindex $sy 1])}]
        p li [expr {$s-17}] [expr {min($yto,[lindex $sy 0])}] [expr {$s+17}] [expr {max($yto,[lindex $sy 1])}]
    }
}
# metal1 drop from a contact at x (stripe bottom or top at y0) to a track at y1, with its via
proc drop {x y0 y1} { vw m1 $x [expr {min($y0,$y1)}] [expr {max($y0,$y1)}] 28; via1 $x $y1 }

# ---- the tail section (drawn apart so that a new tail design redraws only this procedure). MT in two
# halves mirrored about the axis, the outer devices of the P row: drains outside, each up on metal1 to the
# lower tail track; sources inside, in li to the P row's n-tap (avdd); each gate reached by the clock's
# climb at +-Xt (comparator_lower), so that no clock metal crosses the latch.
proc tail_section {c} {
    global gMT yMT yMTg yT0b ptc Xt
    foreach side {-1 1} h {l r} {
        set x [expr {$side*$Xt}]
        place $gMT $x $yMT xc${c}_MT$h
        set sx [sdx $gMT $x]; set sy [sdy $gMT $yMT]
        if {$side < 0} { set d [lindex $sx 0]; set so [lindex $sx 1] } else { set d [lindex $sx 1]; set so [lindex $sx 0] }
        vw m1 $d [lindex $sy 1] $yT0b 46; via1 $d $yT0b
        p li [expr {$so-17}] [lindex $sy 1] [expr {$so+17}] $ptc
    }
}

# ---- one comparator, c = its index (5 .. 0), drawn about x = 0 after xo is set ----
proc comparator {c} {
    global gP gPd gLP gLPd gLN gRd gSN gSP pp hw wrh xDi xM1 xDo xh wtop brb brt nws
    global yS0 yINN yS1 yINP yS2 yWL yWR ytop ntt ntb ntc wbot yT0 yTa yTb yT0b
    global pwt ptt ptb ptc ypt Xm Xpd Xt yLP yLPd pwb ynt yLN yR stt stb stc
    global ysnt ySN yG1 yG2 yG3 yG4 ySP yspb sptt sptb sptc ybot geom

    # -- pair row: Dl M1A Dl | Dr M2A Dr M2B Dr | Dl M1B Dl (ABBA); wr in the middle, wl outside --
    set row [list Dlo [expr {-$xDo}] M1A [expr {-$xM1}] Dli [expr {-$xDi}] Drl [expr {-2*$pp}] M2A [expr {-$pp}] \
                 Dr0 0 M2B $pp Drr [expr {2*$pp}] Dri $xDi M1B $xM1 Dro $xDo]
    foreach {n x} $row {
        if {[string index $n 0] eq "D"} {
            place $gPd $x 0 xc${c}_D$n
            dummy_tie $gPd $x 0 $ntc
        } else {
            place $gP $x 0 xc${c}_$n
            # metal1 only at the stripes' feet, where the drops to the tracks leave
            set sb0 [lindex [sdy $gP 0] 0]
            foreach s [sdx $gP $x] { mcon $s [expr {$sb0 + 25}]; vw m1 $s $sb0 [expr {$sb0 + 48}] 46 }
        }
    }
    # wells: wr around the middle block; wl around both outer blocks, joined by the bridge above wr
    p nwell [expr {-$wrh}] $wbot $wrh $wtop
    p nwell [expr {-$xh}] $wbot [expr {-$xh + 2*$pp + 2*$hw + 72}] $brt
    p nwell [expr {$xh - 2*$pp - 2*$hw - 72}] $wbot $xh $brt
    p nwell [expr {-$xh}] $brb $xh $brt
    # well taps: one strip under each block; wl and wr climb on metal3 over the outer dummies
    tap n [expr {-$wrh + 36}] [expr {$wrh - 36}] $ntb $ntt
    tap n [expr {-$xh + 36}] [expr {-$xDi + $hw}] $ntb $ntt
    tap n [expr {$xDi - $hw}] [expr {$xh - 36}] $ntb $ntt
    foreach x [list [expr {-$xDi}] $xDi] { mcon $x $ntc; via1 $x $ntc; via2 $x $ntc; vw m3 $x $ntc $yWL 60; via2 $x $yWL }
    foreach x [list [expr {-2*$pp}] [expr {2*$pp}]] { mcon $x $ntc; via1 $x $ntc; via2 $x $ntc; vw m3 $x $ntc $yWR 60; via2 $x $yWR }
    hw m2 $yWL [expr {-$xDi - 37}] [expr {$xDi + 37}] 40
    hw m2 $yWR [expr {-2*$pp - 37}] [expr {2*$pp + 37}] 40
    # gates up to the top plates: M2 to inn (nearer), M1 to inp
    set gy [lindex [gcy $gP 0] 1]
    foreach x [list [expr {-$pp}] $pp] { drop $x $gy $yINN }
    foreach x [list [expr {-$xM1}] $xM1] { drop $x $gy $yINP }
    # drains and sources down. Each drain faces the gap between the wl and wr wells, so that M1A and M2A
    # (and M1B and M2B) are mirror images about that gap, with their wells' climbs over the dummies beside
    # it; every drain drop reaches the lower of the two tracks (Tb), with its via on its own track only, so
    # that xn and xp carry the same length of metal1
    set sb [lindex [sdy $gP 0] 0]
    foreach x [list [expr {-$xM1}] [expr {-$pp}]] t [list $yTb $yTa] di {1 0} {
        set sx [sdx $gP $x]
        drop [lindex $sx $di] $sb $t; drop [lindex $sx [expr {1-$di}]] $sb $yT0
        vw m1 [lindex $sx $di] $yTb $t 28
        set sx [sdx $gP [expr {-$x}]]
        drop [lindex $sx [expr {1-$di}]] $sb $t; drop [lindex $sx $di] $sb $yT0
        vw m1 [lindex $sx [expr {1-$di}]] $yTb $t 28
        # M1's sources reach down past xn's track too: the tail then lies along xn as it does along xp
        # (beside xp run the tail track above it and the tail drops from the middle of the row)
        if {$t == $yTb} {
            vw m1 [lindex [sdx $gP $x] [expr {1-$di}]] $yTb $yT0 28
            vw m1 [lindex $sx $di] $yTb $yT0 28
        }
    }
    # xn (Tb) and xp (Ta) span the same length; the tail tracks on both sides of them
    set xe [expr {[lindex [sdx $gP $xM1] 1] + 32}]
    hw m2 $yTa [expr {-$xe}] $xe 28
    hw m2 $yTb [expr {-$xe}] $xe 28
    hw m2 $yT0 [expr {-$xe - 40}] [expr {$xe + 40}] 28
    hw m2 $yT0b [expr {-$xe - 40}] [expr {$xe + 40}] 28
    # the two tail tracks join over the gaps between the wells, as far from the xn drops as from the xp drops
    foreach x [list [expr {-($wrh + $nws/2)}] [expr {$wrh + $nws/2}]] { vw m1 $x $yT0b $yT0 46; via1 $x $yT0; via1 $x $yT0b }

    # -- P row: Dp MTl M3 M4 MTr Dp in the avdd well, tap strip above --
    place $gLPd [expr {-$Xpd}] $yLPd xc${c}_DPl; dummy_tie $gLPd [expr {-$Xpd}] $yLPd $ptc
    place $gLPd $Xpd $yLPd xc${c}_DPr; dummy_tie $gLPd $Xpd $yLPd $ptc
    place $gLP [expr {-$Xm}] $yLP xc${c}_M3
    place $gLP $Xm $yLP xc${c}_M4
    tail_section $c
    p nwell [expr {-$Xt - 250}] $pwb [expr {$Xt + 250}] $pwt
    tap n [expr {-$Xt - 200}] [expr {$Xt + 200}] $ptb $ptt
    foreach x {-940 -300 300 940} { mcon $x $ptc; via1 $x $ptc; via2 $x $ptc; via3 $x $ptc }
    set st [lindex [sdy $gLP $yLP] 1]; set sbm [lindex [sdy $gLP $yLP] 0]
    set gy [gcy $gLP $yLP]
    foreach side {-1 1} t [list $yTb $yTa] {
        set x [expr {$side*$Xm}]
        set sx [sdx $gLP $x]
        # sources up to xn (M3) or xp (M4) by one drop from the inner source, clear of the pair's drain
        # drops above (at +-191 and +-349); the outer source joins it in metal1 across the top of the
        # device. The drop reaches the upper track (Ta) on both sides, so that xn and xp carry the same metal
        set xd [lindex $sx [expr {$side < 0 ? "end" : 0}]]
        foreach k {0 end} {
            set xs0 [lindex $sx $k]
            mcon $xs0 [expr {$st - 25}]; vw m1 $xs0 [expr {$st - 48}] $st 46
            hw m1 [expr {$st - 25}] [expr {min($xs0,$xd) - 23}] [expr {max($xs0,$xd) + 23}] 46
            drop $xd [expr {$st - 48}] $t; vw m1 $xd $t $yTa 46
        }
        # the outer source's foot, where the reset of xn (M3) or xp (M4) arrives on metal1 from under it
        set so [lindex $sx [expr {$side < 0 ? 0 : "end"}]]
        mcon $so $::yft
        # the drain (outn at M3, outp at M4) straight down to the drain of M6 or M5 at the N row
        mcon [lindex $sx 1] $::yft
        vw m1 [lindex $sx 1] $::yOD $::yft 28
        # gate contacts joined in li to the column's gate strap (inside the drain), which runs down in li
        # to the gate of M6 (under M3) or M5 (under M4)
        set gx [gcx $gLP $x]; set xs [expr {$side*$::Xg}]
        p li [expr {min([lindex $gx 0],$xs) - 17}] [lindex $gy 0] [expr {max([lindex $gx end],$xs) + 17}] [lindex $gy 1]
        vw li $xs [expr {$::yNg - 17}] [lindex $gy 1] 34
    }
    # the cross-coupling: outp (B) from M4's drain to the left gate strap, outn (A) from M3's drain to the
    # right gate strap; metal2 at minimum width (they carry no dc current), mirror images but for their rows
    # (outp's strap lies nearer the N row, outn's nearer the P row; in this order the bank's offset is least)
    global Wo Xm Xg yA yB
    hw m2 $yB [expr {-$Xg}] $Xm $Wo; via1 $Xm $yB; via1 [expr {-$Xg}] $yB; mcon [expr {-$Xg}] $yB
    hw m2 $yA [expr {-$Xm}] $Xg $Wo; via1 [expr {-$Xm}] $yA; via1 $Xg $yA; mcon $Xg $yA
}

# ---- the N row, its substrate tap, and the SR latch of comparator c ----
proc comparator_lower {c} {
    global gLN gRb gRd gSN gSP gSNd gSPd yTa yTb ynt yLN yR yRb stt stb stc ysnt ySN yG1 yG2 yG3 yG4 ySP yspb
    global sptt sptb sptc ybot xh geom
    # N row, mirrored: Dn MR3/MR2 M6 | M5 MR1/MR4 Dn. M6 and M5 lie under M3 and M4, their drains (outer)
    # under theirs, their sources (inner) down to the substrate tap in li. Beside them the resets, one over
    # the other: MR3 (MR4) at the top, its drain under the foot of M3's (M4's) outer source and up to it on
    # metal1; MR2 (MR1) at the bottom, its drain joined to M6's (M5's) in li, where outn (outp) leaves for
    # the SR latch, straight down. The resets' gates are contacted under them, so that the clock's li bars
    # lie inside the row, away from the cross-coupling straps (a bar at the straps' level coupled the clock
    # to outp more than to outn); their sources share a metal1 column, past both gates, down to the tap.
    global Xn Xt Xr Xdn yNg yft yMTg Xm yOD
    foreach side {-1 1} {
        set xl [expr {$side*$Xn}]; set xr [expr {$side*$Xr}]
        place $gLN $xl $yLN xc${c}_M[expr {$side < 0 ? 6 : 5}]
        place $gRb $xr $yR xc${c}_MR[expr {$side < 0 ? 3 : 4}]
        place $gRb $xr $yRb xc${c}_MR[expr {$side < 0 ? 2 : 1}]
        set sx [sdx $gLN $xl]; set sy [sdy $gLN $yLN]
        set d [lindex $sx [expr {$side < 0 ? 0 : 1}]]; set s [lindex $sx [expr {$side < 0 ? 1 : 0}]]
        # M6/M5's drain takes the drop from M3/M4's drain at its top; its source goes down to the tap;
        # its gate in li to the column's gate strap
        mcon $d $yOD
        p li [expr {$s-17}] $stc [expr {$s+17}] [lindex $sy 0]
        set gx [lindex [gcx $gLN $xl] 0]; set xs [expr {$side*$::Xg}]
        p li [expr {min($gx,$xs) - 17}] [lindex [gcy $gLN $yLN] 0] [expr {max($gx,$xs) + 17}] [lindex [gcy $gLN $yLN] 1]
        # the resets: drains inner, sources outer
        set rx [sdx $gRb $xr]
        set rd [lindex $rx [expr {$side < 0 ? 1 : 0}]]; set rs [lindex $rx [expr {$side < 0 ? 0 : 1}]]
        set ry [sdy $gRb $yR]; set rby [sdy $gRb $yRb]
        # MR3's drain up to the foot of M3's outer source
        vw m1 $rd [lindex $ry 0] $yft 28
        # the sources joined on metal1, past both gates, and down to the tap (to its contact at +-560)
        vw m1 $rs $stc [lindex $ry 0] 46; hw m1 $stc $rs [expr {$side*560}] 46
        # MR2's drain to M6's in li, along the foot of M6's drain
        set yj [expr {([lindex $rby 0] + [lindex $rby 1])/2}]
        p li [expr {min($rd,$d) - 17}] [expr {$yj - 17}] [expr {max($rd,$d) + 17}] [expr {$yj + 17}]
        # outn (M6) or outp (M5) down to the SR latch: from the foot of the drain's stripe straight down on
        # metal1 at its minimum width, across the substrate tap (where the avss rail lies between it and
        # the clock's bar) and over MLN1 or MLN4, to the gate contact of its column
        set yb [expr {[lindex $sy 0] + 25}]
        mcon $d $yb
        set ysg [expr {([lindex [gcy $::gSNd $::ySN] 0] + [lindex [gcy $::gSNd $::ySN] 1])/2}]
        vw m1 $d $ysg $yb 28
        mconh $d $ysg
    }
    # the clock: up the axis on metal3 only as far as the substrate tap, along it on metal3 over the avss
    # rail to +-Xt, and up on metal3 at +-Xt, outside the latch (mirror images), to the gate of each MT half;
    # on the way li bars take it to the gates of MR3 and MR2 (MR4 and MR1)
    vw m3 0 $ybot $stc 60
    hw m3 $stc [expr {-$Xt - 30}] [expr {$Xt + 30}] 60
    set ygb [expr {([lindex [gcy $gRb $yRb] 0] + [lindex [gcy $gRb $yRb] 1])/2}]
    set ygt [expr {([lindex [gcy $gRb $yR] 0] + [lindex [gcy $gRb $yR] 1])/2}]
    foreach side {-1 1} {
        set x [expr {$side*$Xt}]
        vw m3 $x $stc $yMTg 60
        via1 $x $yMTg; via2 $x $yMTg
        foreach yg [list $ygt $ygb] {
            mcon $x $yg; via1 $x $yg; via2 $x $yg
            p li [expr {min($x,$side*$Xr) - 17}] [expr {$yg - 17}] [expr {max($x,$side*$Xr) + 17}] [expr {$yg + 17}]
        }
    }
    foreach x [list [expr {-$Xdn}] $Xdn] {
        place $gRd $x $yR xc${c}_DN[expr {$x < 0 ? "l" : "r"}]
        dummy_tie $gRd $x $yR $stc
    }
    tap p -1400 1400 $stb $stt
    foreach x {-1094 -560 560 1094} { mcon $x $stc; via1 $x $stc }

    # SR latch, two NOR gates: q = NOR(outn, clr, qb), qb = NOR(outp, q). One gate column for each N and P
    # pair, N above P with a li strap between the two gates: outn, clr, qb from the axis out at the left
    # (q's gate), outp, an empty column, q at the right (qb's gate); outn and outp, the innermost, under
    # the drains of M6 and M5 (mirror images). q's column stands off from outp's, as qb's from outn's:
    # the latch's switching outputs kick outp and outn alike (a column next to outp moved the offset).
    # The input columns' PMOS (MLP1, MLP4) are raised under their NMOS, their n-well 0.34 um from it and
    # their gate contacts 0.17 um apart, joined in poly and li: outn and outp end at one short gate column
    # each.
    set col [list -190 MLN1 MLP1 -390 MLN2 MLP2 -590 MLN3 MLP3 190 MLN4 MLP4 590 MLN5 MLP5]
    set npad [lindex [gcy $gSN $ySN] 1]; set spt [lindex [gcy $gSP $ySP] 0]
    set ySPi [expr {$ySN + [lindex $geom($gSNd,gc) 0 1] - 34 - [lindex $geom($gSP,gc) 0 3]}]
    foreach {x nn pn} $col {
        if {$nn in {MLN1 MLN4}} {
            place $gSNd $x $ySN xc${c}_$nn
            place $gSP $x $ySPi xc${c}_$pn
            p li [expr {$x-17}] [lindex [gcy $gSP $ySPi] 0] [expr {$x+17}] $npad
            p poly [expr {$x-33}] [lindex [gcy $gSP $ySPi] 1] [expr {$x+33}] [lindex [gcy $gSNd $ySN] 0]
        } else {
            place $gSN $x $ySN xc${c}_$nn
            place $gSP $x $ySP xc${c}_$pn
            p li [expr {$x-17}] $spt [expr {$x+17}] $npad
        }
    }
    # the raised PMOS's n-well joins the row's
    p nwell -320 [expr {$ySP + $geom($gSP,nt)}] 320 [expr {$ySPi + $geom($gSP,nt)}]
    # dummies at both ends of both SR rows: N tied to avss (up to the substrate tap), P to avdd (down)
    foreach x {-790 790} {
        set sd [expr {$x < 0 ? "l" : "r"}]
        place $gSNd $x $ySN xc${c}_DSN$sd; dummy_tie $gSNd $x $ySN $stc
        place $gSPd $x $ySP xc${c}_DSP$sd; dummy_tie $gSPd $x $ySP $sptc
    }
    set nsy [sdy $gSN $ySN]; set psy [sdy $gSP $ySP]
    set nmid [expr {([lindex $nsy 0]+[lindex $nsy 1])/2}]
    # N side: avss contacts up to the substrate tap in li; the q contacts joined in li and metal1 above the
    # row, the qb contacts in li
    foreach x {-546 -146 146 634} { p li [expr {$x-17}] [lindex $nsy 0] [expr {$x+17}] $stc }
    p li -546 [expr {$nmid-17}] -434 [expr {$nmid+17}]
    p li -346 [expr {$nmid-17}] -234 [expr {$nmid+17}]
    p li 234 [expr {$nmid-17}] 546 [expr {$nmid+17}]
    set yj [expr {$ysnt + 51}]
    foreach x {-634 -346} { vw m1 $x [lindex $nsy 1] [expr {$yj + 23}] 46 }
    hw m1 $yj -657 -323 46
    # P side: the series chains avdd-MLP1-lq1-MLP2-lq2-MLP3-q and avdd-MLP4-lqb1-MLP5-qb, each device's
    # outer contact joined to the next one's in li; the inner avdd contacts down to the tap
    set pmid [expr {([lindex $psy 0]+[lindex $psy 1])/2}]
    foreach {x1 x2} {-346 -234 -546 -434 234 546} { p li $x1 [expr {$pmid-17}] $x2 [expr {$pmid+17}] }
    set psyi [sdy $gSP $ySPi]
    foreach x {-234 234} { p li [expr {$x-17}] [expr {$pmid-17}] [expr {$x+17}] [lindex $psyi 0] }
    foreach x {-146 146} { p li [expr {$x-17}] $sptc [expr {$x+17}] [lindex $psyi 1] }
    # q from the N contacts straight down to the P contact; qb down from the N contacts, over to the P
    # contact between the rows
    vw m1 -634 [lindex $psy 1] [lindex $nsy 0] 46
    vw m1 546 $yG1 [lindex $nsy 0] 46
    hw m1 $yG1 523 657 46
    vw m1 634 [lindex $psy 1] $yG1 46
    # cross-coupling: q to its column at 590, qb to its column at -590 (li jogs clear the metal1 of q and qb)
    via1 -634 $yG2; hw m2 $yG2 -634 720 40; p li 590 [expr {$yG2-25}] 720 [expr {$yG2+25}]; mcon 720 $yG2; via1 720 $yG2
    via1 634 $yG3; hw m2 $yG3 -500 634 40; p li -590 [expr {$yG3-25}] -500 [expr {$yG3+25}]; mcon -500 $yG3; via1 -500 $yG3
    # clr to its column
    mcon -390 $yG4; via1 -390 $yG4
    p nwell -1100 [expr {$ybot}] 1100 [expr {$ySP + $geom($gSP,nt)}]
    tap n -1050 1050 $sptb $sptt
    foreach x {-260 260} { mcon $x $sptc; via1 $x $sptc }
}

# ---- the bank: six comparators side by side, xc5 at the left ----
set xl [expr {-$xh - 500}]
set xr [expr {($ncomp - 1)*$pitch + $xh + 500}]
for {set i 0} {$i < $ncomp} {incr i} {
    set c [expr {$ncomp - 1 - $i}]
    set xo [expr {$i*$pitch}]
    comparator $c
    comparator_lower $c
}
set xo 0
# top plates, each between two avss shields, the length of the bank (equal length, same neighbours)
foreach y [list $yS0 $yINN $yS1 $yINP $yS2] { hw m2 $y $xl $xr 40 }
# rails: avdd on the two n-taps, avss on the substrate tap; clr along the SR latches
hw m4 $ptc $xl $xr 60
hw m2 $sptc $xl $xr 60
hw m2 $stc $xl $xr 60
hw m2 $yG4 $xl $xr 40
# fences between the comparators and at both ends of the bank, on avss: every comparator sees the same
# neighbours at its two sides, the end ones too (their xn and xp tracks otherwise couple to a neighbour on
# one side only). Metal3 from the substrate rail to the shields, metal1 and metal2 beside the tracks.
for {set i 0} {$i <= $ncomp} {incr i} {
    set x [expr {$i*$pitch - $pitch/2}]
    vw m3 $x $stc $yS2 60
    foreach y [list $stc $yS0 $yS1 $yS2 $yT0 $yT0b] { via2 $x $y }
    vw m1 $x [expr {$yT0b - 40}] [expr {$ydt + 100}] 46
    vw m2 $x [expr {$yT0b - 40}] [expr {$ydt + 100}] 40
    foreach y [list $yT0 $yT0b] { via1 $x $y }
}
# bank ends: metal3 joins the two avdd rails
foreach x [list [expr {$xl + 100}] [expr {$xr - 100}]] {
    vw m3 $x $sptc $ptc 60
    foreach y [list $sptc $ptc] { via2 $x $y }
    via3 $x $ptc
}

# ---- ports, labelled on metal in the top cell, numbered in the bank subcircuit's order ----
set pins [dict create]
dict set pins inp [list metal2 $xl $yINP]
dict set pins inn [list metal2 $xl $yINN]
dict set pins avdd [list metal4 $xl $ptc]
dict set pins avss [list metal2 $xl $stc]
dict set pins clr [list metal2 $xl $yG4]
for {set i 0} {$i < $ncomp} {incr i} {
    set c [expr {$ncomp - 1 - $i}]
    set x0 [expr {$i*$pitch}]
    dict set pins wl$c [list metal2 $x0 $yWL]
    dict set pins wr$c [list metal2 $x0 $yWR]
    dict set pins clkc$c [list metal3 $x0 [expr {$ybot + 40}]]
    dict set pins outn$c [list metal1 [expr {$x0 - 190}] [expr {$stb - 60}]]
    dict set pins outp$c [list metal1 [expr {$x0 + 190}] [expr {$stb - 60}]]
    dict set pins q$c [list metal1 [expr {$x0 - 634}] [expr {($yG2 + $yG3)/2}]]
    dict set pins qb$c [list metal1 [expr {$x0 + 634}] [expr {($yG2 + $yG3)/2}]]
}
set order {avdd avss inp inn}
foreach b {wl wr clkc} { for {set c [expr {$ncomp - 1}]} {$c >= 0} {incr c -1} { lappend order $b$c } }
lappend order clr
foreach b {outp outn q qb} { for {set c [expr {$ncomp - 1}]} {$c >= 0} {incr c -1} { lappend order $b$c } }
set n 0
foreach name $order {
    lassign [dict get $pins $name] layer x y
    box values [expr {$x-10}] [expr {$y-10}] [expr {$x+10}] [expr {$y+10}]
    label $name c $layer
    port make [incr n]
}
select top cell
puts "dibulk_comparator_bank: [expr {($xr-$xl)/200.0}] x [expr {($ytop-$ybot)/200.0}] um"
save dibulk_comparator_bank
quit -noprompt
