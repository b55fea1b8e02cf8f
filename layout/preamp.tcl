# SUBCIA pre-amplifier layout (preamp_core of netlist/preamp.spice), drawn by Magic from this script:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl
# writes build/layout/preamp_core.gds (and the device cells' .mag) every time; nothing here is edited
# by hand. Devices come from the kit's own generators (layout/draw.tcl), wiring from this script.
#
# Floorplan, bottom to top: R1a/R2/R1b array (row 0, shared), then for each DDCC side by side the
# NMOS rows (fold sinks, bias sinks, cascodes and class-AB drivers, X/Z pull-downs), the PMOS rows
# (IB mirror, cascodes, X/Z pull-ups, the two input pairs in their own wells) and the compensation
# row (MIM capacitors and the nulling resistors). One met3 channel above each row; met4 spines.
# Ports (met4 labels): VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2.

source [file join [file dirname [info script]] draw.tcl]
file mkdir build/layout
cd build/layout
snap internal   ;# 0.005 um grid for every box drawn here (the rcfile sets lambda)

set PORTS {VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2}

# Nets of one DDCC (cells/ddcc.sch): its ports map to the pre-amplifier's nets, the rest get a prefix.
proc ddcc_rows {pfx portmap} {
    set N [list apply {{pfx portmap n} {
        if {[dict exists $portmap $n]} { return [dict get $portmap $n] }
        return ${pfx}_$n }} $pfx $portmap]
    # n: map a list of schematic nets
    set n [list apply {{N l} { lmap x $l {{*}$N $x} }} $N]
    set P pfet_01v8_lvt; set NS nfet_01v8; set NL nfet_01v8_lvt

    # Input pairs: 24 fingers W=5 each (M1..M4 are W=60 nf=6 in the schematic: the same 60 um of
    # gate at L=3, split in two so that each device has 6 two-finger units). Units share a drain
    # column between their two fingers; order ABBA ABBA ABBA, so each pair has one centroid.
    proc pair {n a b tail} {
        # a, b: {drain gate} of the two devices
        set cols {}; set gates {}
        foreach u {0 1 1 0 0 1 1 0 0 1 1 0} {
            lassign [expr {$u ? $b : $a}] d g
            lappend cols $tail $d; lappend gates $g $g
        }
        lappend cols $tail
        return [list mos pfet_01v8_lvt 5 3 24 [{*}$n $cols] [{*}$n $gates]]
    }
    set rows {}
    # 1-4: fold sinks MSA (FA) and MSB (FB), W=7 nf=14 L=20 each as two 7-finger rows, order A B B A
    foreach dn {FA FB FB FA} {
        lappend rows [list [list n VSS [list \
            [list mos $NS 0.5 20 7 [{*}$n [list $dn VSS $dn VSS $dn VSS $dn VSS]] [{*}$n {VBN VBN VBN VBN VBN VBN VBN}]]]]]
    }
    # 5: bias sinks. Stacks share diffusion: MNCP over MNCPB, MNCTB under MNCT (one gate VBN); MNB
    lappend rows [list [list n VSS [list \
        [list mos $NS 0.5 20 4 [{*}$n {VCP net5 VSS net4 VCT}] [{*}$n {VBN VBN VBN VBN}]] \
        [list mos $NS 0.5 20 1 [{*}$n {net3 VSS}] [{*}$n {VBN}]] ]]]
    # 6: MNCZ over MNCZB, MNAB; the VCNF and VCNZ diodes MNF, MNZ
    lappend rows [list [list n VSS [list \
        [list mos $NS 0.5 20 3 [{*}$n {VCPZ net6 VSS VABP}] [{*}$n {VBN VBN VBN}]] \
        [list mos $NS 0.42 16 1 [{*}$n {VCNF VSS}] [{*}$n {VCNF}]] \
        [list mos $NL 0.42 16 1 [{*}$n {VCNZ VSS}] [{*}$n {VCNZ}]] ]]]
    # 7: VBN cascode MNBC, class-AB bias MDN2/MDN1, fold cascodes M11/M12 side by side, MABN
    lappend rows [list [list n VSS [list \
        [list mos $NL 2.67 2 1 [{*}$n {VBN net3}] [{*}$n {VCNF}]] \
        [list mos $NL 0.5 1 1 [{*}$n {VABN net1}] [{*}$n {VABN}]] \
        [list mos $NS 7 5 1 [{*}$n {net1 VSS}] [{*}$n {net1}]] \
        [list mos $NL 8 2 1 [{*}$n {net13 FA}] [{*}$n {VCNF}]] \
        [list mos $NL 8 2 1 [{*}$n {FB GN}] [{*}$n {VCNF}]] \
        [list mos $NL 2 1 1 [{*}$n {GP GN}] [{*}$n {VABN}]] ]]]
    # 8: X and Z pull-downs interdigitated in one diffusion (MXN/MZN, 4 fingers W=10, A B B A around
    # shared VSS), then their cascodes MXNC/MZNC as four W=10 fingers A B B A
    lappend rows [list [list n VSS [list \
        [list mos $NS 10 5 4 [{*}$n {net17 VSS net19 VSS net17}] [{*}$n {GN GN GN GN}]] \
        [list mos $NL 10 2 1 [{*}$n {X net17}] [{*}$n {VCNZ}]] \
        [list mos $NL 10 2 1 [{*}$n {Z net19}] [{*}$n {VCNZ}]] \
        [list mos $NL 10 2 1 [{*}$n {net19 Z}] [{*}$n {VCNZ}]] \
        [list mos $NL 10 2 1 [{*}$n {net17 X}] [{*}$n {VCNZ}]] ]]]
    # 9: IB mirror, all gates on IB: MB1, MB3, MB4, tails MTA, MTB either side of the diode MB0, MB2, MST
    lappend rows [list [list p VDD [list \
        [list mos $P 1 2 1 [{*}$n {net2 VDD}] [{*}$n {IB}]] \
        [list mos $P 1 2 1 [{*}$n {VCNZ VDD}] [{*}$n {IB}]] \
        [list mos $P 1 2 1 [{*}$n {VABN VDD}] [{*}$n {IB}]] \
        [list mos $P 1 2 11 [{*}$n {net8 VDD net8 VDD net8 VDD net8 VDD net8 VDD net8 VDD}] [{*}$n [lrepeat 11 IB]]] \
        [list mos $P 1 2 4 [{*}$n {IB VDD IB VDD IB}] [{*}$n {IB IB IB IB}]] \
        [list mos $P 1 2 11 [{*}$n {net10 VDD net10 VDD net10 VDD net10 VDD net10 VDD net10 VDD}] [{*}$n [lrepeat 11 IB]]] \
        [list mos $P 0.42 2 1 [{*}$n {VCNF VDD}] [{*}$n {IB}]] \
        [list mos $P 0.42 20 1 [{*}$n {VBN VDD}] [{*}$n {IB}]] ]]]
    # 10: tail cascodes MTAC, MTBC, MB1C; the bias diodes MPC, MPT, MPZ
    lappend rows [list [list p VDD [list \
        [list mos $P 4 1 2 [{*}$n {net9 net8 net9}] [{*}$n {VCT VCT}]] \
        [list mos $P 4 1 2 [{*}$n {net11 net10 net11}] [{*}$n {VCT VCT}]] \
        [list mos $P 0.67 1 1 [{*}$n {VBN net2}] [{*}$n {VCT}]] \
        [list mos $P 0.42 16 1 [{*}$n {VCP VDD}] [{*}$n {VCP}]] \
        [list mos $P 0.42 16 1 [{*}$n {VCT VDD}] [{*}$n {VCT}]] \
        [list mos $P 0.42 8 1 [{*}$n {VCPZ VDD}] [{*}$n {VCPZ}]] ]]]
    # 11: MDP1; fold loads M7/M8 (one diffusion, shared VDD), M9, M10; X and Z pull-ups MXP/MZP
    # interdigitated (4 fingers W=2.5, A B B A around shared VDD) and their cascodes MXPC/MZPC as four
    # W=8 fingers A B B A. MDP2 and MABP sit in wells of their own (bodies net7 and GP).
    lappend rows [list \
        [list p VDD [list \
            [list mos $P 0.5 2.5 1 [{*}$n {net7 VDD}] [{*}$n {net7}]] \
            [list mos $P 4 4 2 [{*}$n {net12 VDD net14}] [{*}$n {net13 net13}]] \
            [list mos $P 4 2 1 [{*}$n {net13 net12}] [{*}$n {VCP}]] \
            [list mos $P 4 2 1 [{*}$n {GP net14}] [{*}$n {VCP}]] \
            [list mos $P 2.5 2.5 4 [{*}$n {XP1 VDD net18 VDD XP1}] [{*}$n {GP GP GP GP}]] \
            [list mos $P 8 4 1 [{*}$n {X XP1}] [{*}$n {VCPZ}]] \
            [list mos $P 8 4 1 [{*}$n {Z net18}] [{*}$n {VCPZ}]] \
            [list mos $P 8 4 1 [{*}$n {net18 Z}] [{*}$n {VCPZ}]] \
            [list mos $P 8 4 1 [{*}$n {XP1 X}] [{*}$n {VCPZ}]] ]] \
        [list p [{*}$N net7] [list [list mos $P 1 1 1 [{*}$n {VABP net7}] [{*}$n {VABP}]]]] \
        [list p [{*}$N GP]   [list [list mos $P 4 1 1 [{*}$n {GN GP}] [{*}$n {VABP}]]]] ]
    # 12, 13: input pairs, each in its own well tied to its tail (bulk = source in the schematic)
    lappend rows [list [list p [{*}$N net9]  [list [pair $n {FB Y1} {FA Y2} net9]]]]
    lappend rows [list [list p [{*}$N net11] [list [pair $n {FB Y3} {FA XS} net11]]]]
    # 14: Miller capacitors CGG (GP-GN), CCN (top net16), CCP (top net15); nulling resistors RZN, RZP
    # (W=0.35 L=400 each as 20 straight L=20 units in series)
    lappend rows [list \
        [list - VSS [list \
            [list cap 12 12 {*}[{*}$n {GP GN}]] \
            [list cap 25 25 {*}[{*}$n {net16 GN}]] \
            [list cap 25 25 {*}[{*}$n {net15 GP}]] ]] \
        [list n VSS [list \
            [list chain res_high_po_0p35 0.35 20 20 {*}[{*}$n {net16 X}]] \
            [list chain res_high_po_0p35 0.35 20 20 {*}[{*}$n {net15 X}]] ]] ]
    return $rows
}

# R1a, R2, R1b: ten res_high_po units each (netlist/runit.spice), interdigitated A B C C B A five
# times, so that the three share one centroid; two dummy units at each end, tied to VSS.
# Units of one resistor are joined in series head to head through the channels above and below.
proc rarray {} {
    set order {}
    for {set i 0} {$i < 5} {incr i} { lappend order R1a R2 R1b R1b R2 R1a }
    set ends {R1a {VOP VMID} R2 {X1 X2} R1b {VOM VMID}}
    set units {R1a 10 R2 10 R1b 10}    ;# runit10 each (netlist/preamp.spice)
    set pls {}
    foreach d {1 2} { lappend pls {res res_high_po_0p69 0.69 20 VSS VSS} }
    set k [dict create R1a 0 R2 0 R1b 0]
    foreach r $order {
        dict incr k $r; set u [dict get $k $r]
        lassign [dict get $ends $r] p m
        set lo [expr {$u == 1 ? $p : "${r}_n[expr {$u-1}]"}]
        set hi [expr {$u == [dict get $units $r] ? $m : "${r}_n$u"}]
        # odd units run top (towards P) to bottom, even units bottom to top
        if {$u % 2} { set top $lo; set bot $hi } else { set top $hi; set bot $lo }
        lappend pls [list res res_high_po_0p69 0.69 20 $top $bot]
    }
    foreach d {1 2} { lappend pls {res res_high_po_0p69 0.69 20 VSS VSS} }
    return [list [list n VSS $pls]]
}

# ---- Lay out: row 0 the resistor array, rows 1-14 each DDCC ----
set W(g) [lay::row g 0 [rarray]]
set d1 [ddcc_rows d1 {VDD VDD VSS VSS Y1 INP Y2 INN Y3 INP X X1 XS XS1 Z VOP IB IB1}]
set d2 [ddcc_rows d2 {VDD VDD VSS VSS Y1 INN Y2 INP Y3 INN X X2 XS XS2 Z VOM IB IB2}]
foreach grp {d1 d2} rl [list $d1 $d2] {
    set W($grp) 0
    set r 1
    foreach segs $rl { set W($grp) [expr {max($W($grp), [lay::row $grp $r $segs])}]; incr r }
}

# Spines: every port, and every net whose tracks lie in more than one channel. A net of one DDCC
# has its spine in that DDCC's spine field (left of its rows); the rest in the field at the left.
set nc [lay::netchans]
set sp [dict create g {} d1 {} d2 {}]
dict for {net cl} $nc {
    if {[llength $cl] < 2 && [lsearch $PORTS $net] < 0} continue
    set f [expr {[string match d1_* $net] ? "d1" : [string match d2_* $net] ? "d2" : "g"}]
    dict lappend sp $f $net
}
set x 0.5; set goff [dict create]; set spinex [dict create]
foreach f {g d1 d2} {
    foreach net [lsort [dict get $sp $f]] { dict set spinex $net $x; set x [expr {$x + $lay::SPITCH}] }
    set x [expr {$x + 1.5}]
    if {$f eq "g"} { dict set goff g $x; continue }
    dict set goff $f $x
    set x [expr {$x + $W($f) + 3.0}]
}

load preamp_core
set top [lay::finish $goff $spinex $PORTS]
select top cell
puts "preamp_core: [format %.1f $x] x [format %.1f $top] um"
save preamp_core
gds write preamp_core.gds
quit -noprompt
