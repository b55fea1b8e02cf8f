# SUBCIA pre-amplifier layout (preamp_core of netlist/preamp.spice), drawn by Magic from this script:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl
# writes build/layout/preamp_core.gds (and the device cells' .mag) every time; nothing here is edited
# by hand. Devices come from the kit's own generators (layout/draw.tcl), wiring from this script.
#
# Floorplan, bottom to top: R1a/R2/R1b array (row 0, shared), then for each DDCC side by side the
# NMOS rows (fold sinks, bias sinks, cascodes, class-AB drivers and the bias-absent hold's NMOS, X/Z
# pull-downs with their tracking replica), the PMOS rows (the hold's long pull-up, IB mirror,
# cascodes, X/Z pull-ups with their tracking replica, the two input pairs) and the compensation row
# (MIM capacitors and the nulling resistors). One met3 channel above each row; met4 spines.
# Ports (met4 labels): VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2.

source [file join [file dirname [info script]] draw.tcl]
# Device sizes come from the DDCC's schematic netlist (make netlist), so that a size change there is
# drawn without editing this script; what is placed where, and how it is split and wired, is here.
set SIZES [lay::spice_sizes build/cells/ddcc.spice]
file mkdir build/layout
cd build/layout
snap internal   ;# 0.005 um grid for every box drawn here (the rcfile sets lambda)

set PORTS {VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2}

# Type, finger width and length of one or more DDCC devices drawn as fingers of one placement: they
# must agree in the schematic. A finger is the schematic's W/nf, or W/nf/split where a device is
# drawn with more fingers than the schematic's nf (the input pairs).
proc sz {names {split 1}} {
    set out {}
    foreach name $names {
        lassign [dict get $::SIZES $name] t w l nf
        set f [list $t [format %g [expr {double($w) / $nf / $split}]] $l]
        if {$out ne "" && $f ne $out} { error "$names are drawn as one placement but $name is $f, not $out" }
        set out $f
    }
    return $out
}

# Nets of one DDCC (cells/ddcc.sch): its ports map to the pre-amplifier's nets, the rest get a prefix
# (~NET, a column joined by its diffusion only, keeps its ~).
proc ddcc_rows {pfx portmap} {
    set N [list apply {{pfx portmap n} {
        if {[string index $n 0] eq "~"} { return ~${pfx}_[string range $n 1 end] }
        if {[dict exists $portmap $n]} { return [dict get $portmap $n] }
        return ${pfx}_$n }} $pfx $portmap]
    # n: map a list of schematic nets
    set n [list apply {{N l} { lmap x $l {{*}$N $x} }} $N]
    # m: a MOS placement of the named devices (sizes from the schematic), NF fingers, its column and
    # gate nets in schematic names
    set m [list apply {{n names nf cols gates {split 1}} {
        list mos {*}[sz $names $split] $nf [{*}$n $cols] [{*}$n $gates] }} $n]

    # Input pairs: 24 fingers a pair (M1..M4 are W=60 nf=6 in the schematic: the same 60 um of gate
    # drawn as 12 fingers W=5 a device, so that each device has 6 two-finger units). Units share a
    # drain column between their two fingers; order ABBA ABBA ABBA, so each pair has one centroid.
    proc pair {m names a b tail} {
        # a, b: {drain gate} of the two devices
        set cols {}; set gates {}
        foreach u {0 1 1 0 0 1 1 0 0 1 1 0} {
            lassign [expr {$u ? $b : $a}] d g
            lappend cols $tail $d; lappend gates $g $g
        }
        lappend cols $tail
        return [{*}$m $names 24 $cols $gates 2]
    }
    set rows {}
    # 1-4: fold sinks MSA (FA) and MSB (FB), nf=14 each as two 7-finger rows, order A B B A
    foreach dn {FA FB FB FA} {
        lappend rows [list [list n VSS [list \
            [{*}$m {MSA MSB} 7 [list $dn VSS $dn VSS $dn VSS $dn VSS] [lrepeat 7 VBN]] ]]]
    }
    # 5: bias sinks. Stacks share diffusion: MNCP over MNCPB, MNCTB under MNCT (one gate VBN); MNB
    lappend rows [list [list n VSS [list \
        [{*}$m {MNCP MNCPB MNCT MNCTB} 4 {VCP net5 VSS net4 VCT} {VBN VBN VBN VBN}] \
        [{*}$m MNB 1 {net3 VSS} VBN] ]]]
    # 6: MNCZ over MNCZB, MNAB; the VCNF and VCNZ diodes MNF, MNZ; MRN (diode) and MRN2 sharing VSS,
    # the pull-up tracking replica's mirror onto VCPZ
    lappend rows [list [list n VSS [list \
        [{*}$m {MNCZ MNCZB MNAB} 3 {VCPZ net6 VSS VABP} {VBN VBN VBN}] \
        [{*}$m MNF 1 {VCNF VSS} VCNF] \
        [{*}$m MNZ 1 {VCNZ VSS} VCNZ] \
        [{*}$m {MRN MRN2} 2 {net31 VSS VCPZ} {net31 net31}] ]]]
    # 7: VBN cascode MNBC, class-AB bias MDN2/MDN1 (two fingers around VSS), fold cascodes M11/M12
    # side by side, MABN; the hold's NMOS: its VBN sense copy MHC (three fingers, HD between VSS),
    # the switches MHN (GN) and MHAN (VABN) around a shared VSS, the inverter's MHIN
    lappend rows [list [list n VSS [list \
        [{*}$m MNBC 1 {VBN net3} VCNF] \
        [{*}$m MDN2 1 {VABN net1} VABN] \
        [{*}$m MDN1 2 {net1 VSS net1} {net1 net1}] \
        [{*}$m M11 1 {net13 FA} VCNF] \
        [{*}$m M12 1 {FB GN} VCNF] \
        [{*}$m MABN 1 {GP GN} VABN] \
        [{*}$m MHC 3 {HD VSS HD VSS} {VBN VBN VBN}] \
        [{*}$m {MHN MHAN} 2 {GN VSS VABN} {HD HD}] \
        [{*}$m MHIN 1 {HDB VSS} HD] ]]]
    # 8: X and Z pull-downs interdigitated in one diffusion (MXN/MZN, 8 fingers A B B A A B B A around
    # shared VSS) with their tracking replica MRNN beside them, then the cascodes MXNC/MZNC (nf=2 in the
    # schematic) as four two-finger units X Z Z X of half their finger width, so that the row is no
    # taller than MXN/MZN; each unit's two fingers around its drain
    lappend rows [list [list n VSS [list \
        [{*}$m MRNN 1 {net32 VSS} GN] \
        [{*}$m {MXN MZN} 8 {net17 VSS net19 VSS net17 VSS net19 VSS net17} [lrepeat 8 GN]] \
        [{*}$m MXNC 2 {net17 X net17} {VCNZ VCNZ} 2] \
        [{*}$m MZNC 2 {net19 Z net19} {VCNZ VCNZ} 2] \
        [{*}$m MZNC 2 {net19 Z net19} {VCNZ VCNZ} 2] \
        [{*}$m MXNC 2 {net17 X net17} {VCNZ VCNZ} 2] ]]]
    # 9, 10: the hold's pull-up MHU1..MHU12 (gates on VSS), a series stack drawn as two diffusions of
    # six fingers whose inner nodes are joined by diffusion only; beside the second half, the
    # inverter's MHIP and the switches MHP (GP), MHAP (VABP) around a shared VDD
    set hu {}
    for {set k 1} {$k <= 12} {incr k} { lappend hu MHU$k }
    lappend rows [list [list p VDD [list \
        [{*}$m [lrange $hu 0 5] 6 {VDD ~net20 ~net21 ~net22 ~net23 ~net24 net25} [lrepeat 6 VSS]] ]]]
    lappend rows [list [list p VDD [list \
        [{*}$m [lrange $hu 6 11] 6 {net25 ~net26 ~net27 ~net28 ~net29 ~net30 HD} [lrepeat 6 VSS]] \
        [{*}$m MHIP 1 {HDB VDD} HD] \
        [{*}$m {MHP MHAP} 2 {GP VDD VABP} {HDB HDB}] ]]]
    # 11: IB mirror, all gates on IB: MB1, MB3, MB4, tails MTA and MTB either side of the diode MB0,
    # MB2, MST
    lappend rows [list [list p VDD [list \
        [{*}$m MB1 1 {net2 VDD} IB] \
        [{*}$m MB3 1 {VCNZ VDD} IB] \
        [{*}$m MB4 1 {VABN VDD} IB] \
        [{*}$m MTA 11 {net8 VDD net8 VDD net8 VDD net8 VDD net8 VDD net8 VDD} [lrepeat 11 IB]] \
        [{*}$m MB0 4 {IB VDD IB VDD IB} {IB IB IB IB}] \
        [{*}$m MTB 11 {net10 VDD net10 VDD net10 VDD net10 VDD net10 VDD net10 VDD} [lrepeat 11 IB]] \
        [{*}$m MB2 1 {VCNF VDD} IB] \
        [{*}$m MST 1 {VBN VDD} IB] ]]]
    # 12: tail cascodes MTAC, MTBC, MB1C; the bias diodes MPC, MPT, MPZ; MRPP (diode) and MRPP2
    # sharing VDD, the pull-down tracking replica's mirror onto VCNZ
    lappend rows [list [list p VDD [list \
        [{*}$m MTAC 2 {net9 net8 net9} {VCT VCT}] \
        [{*}$m MTBC 2 {net11 net10 net11} {VCT VCT}] \
        [{*}$m MB1C 1 {VBN net2} VCT] \
        [{*}$m MPC 1 {VCP VDD} VCP] \
        [{*}$m MPT 1 {VCT VDD} VCT] \
        [{*}$m MPZ 1 {VCPZ VDD} VCPZ] \
        [{*}$m {MRPP MRPP2} 2 {net32 VDD VCNZ} {net32 net32}] ]]]
    # 13: MDP1 (two fingers around VDD); fold loads M7/M8 (one diffusion, shared VDD), M9, M10; the
    # tracking replica MRP beside the X and Z pull-ups MXP/MZP (8 fingers A B B A A B B A around
    # shared VDD), then their cascodes MXPC/MZPC as four two-finger units X Z Z X, each unit's two
    # fingers around its drain. MDP2 and MABP sit in wells of their own (bodies net7 and GP).
    lappend rows [list \
        [list p VDD [list \
            [{*}$m MDP1 2 {net7 VDD net7} {net7 net7}] \
            [{*}$m {M7 M8} 2 {net12 VDD net14} {net13 net13}] \
            [{*}$m M9 1 {net13 net12} VCP] \
            [{*}$m M10 1 {GP net14} VCP] \
            [{*}$m MRP 1 {net31 VDD} GP] \
            [{*}$m {MXP MZP} 8 {XP1 VDD net18 VDD XP1 VDD net18 VDD XP1} [lrepeat 8 GP]] \
            [{*}$m MXPC 2 {XP1 X XP1} {VCPZ VCPZ}] \
            [{*}$m MZPC 2 {net18 Z net18} {VCPZ VCPZ}] \
            [{*}$m MZPC 2 {net18 Z net18} {VCPZ VCPZ}] \
            [{*}$m MXPC 2 {XP1 X XP1} {VCPZ VCPZ}] ]] \
        [list p [{*}$N net7] [list [{*}$m MDP2 1 {VABP net7} VABP]]] \
        [list p [{*}$N GP]   [list [{*}$m MABP 1 {GN GP} VABP]]] ]
    # 14, 15: input pairs, each in an n-well of its own tied to VDD (the pairs' bodies)
    lappend rows [list [list p VDD [list [pair $m {M1 M2} {FB Y1} {FA Y2} net9]]]]
    lappend rows [list [list p VDD [list [pair $m {M3 M4} {FB Y3} {FA XS} net11]]]]
    # 16: Miller capacitors CGG (GP-GN), CCN (top net16), CCP (top net15); nulling resistors RZN, RZP,
    # each as straight L=20 units in series (an even count, L=200: 10 units)
    lassign [sz {RZN RZP}] rt rw rl
    set nu [expr {int(round($rl / 20.0))}]
    set rz [list chain ${rt}_[string map {. p} $rw] $rw 20 $nu]
    lappend rows [list \
        [list - VSS [list \
            [list cap {*}[lrange [sz CGG] 1 2] {*}[{*}$n {GP GN}]] \
            [list cap {*}[lrange [sz CCN] 1 2] {*}[{*}$n {net16 GN}]] \
            [list cap {*}[lrange [sz CCP] 1 2] {*}[{*}$n {net15 GP}]] ]] \
        [list n VSS [list \
            [list {*}$rz {*}[{*}$n {net16 X}]] \
            [list {*}$rz {*}[{*}$n {net15 X}]] ]] ]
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

# ---- Lay out: row 0 the resistor array, rows 1-16 each DDCC ----
set W(g) [lay::row g 0 [rarray]]
set d1 [ddcc_rows d1 {VDD VDD VSS VSS Y1 INP Y2 INN Y3 INP X X1 XS XS1 Z VOP IB IB1}]
set d2 [ddcc_rows d2 {VDD VDD VSS VSS Y1 INN Y2 INP Y3 INN X X2 XS XS2 Z VOM IB IB2}]
foreach grp {d1 d2} rl [list $d1 $d2] {
    set W($grp) 0
    set r 1
    foreach segs $rl { set W($grp) [expr {max($W($grp), [lay::row $grp $r $segs])}]; incr r }
}

# Spines: every port, and every net whose tracks lie in more than one channel. A net that reaches
# one DDCC only (its own nets, and its ports X, XS, Z, IB, which may also reach the resistor array)
# has its spine in that DDCC's spine field (left of its rows), so that no track of DDCC2's runs over
# DDCC1; the nets of both (VDD, VSS, INP, INN) and of the array alone in the field at the left.
set nc [lay::netchans]
set reach [dict create]
foreach p $lay::pins {
    set grp [lindex $p 6]
    if {$grp ne "g"} { dict lappend reach [lindex $p 0] $grp }
}
set sp [dict create g {} d1 {} d2 {}]
dict for {net cl} $nc {
    if {[llength $cl] < 2 && [lsearch $PORTS $net] < 0} continue
    set gl [expr {[dict exists $reach $net] ? [lsort -unique [dict get $reach $net]] : {}}]
    dict lappend sp [expr {[llength $gl] == 1 ? $gl : "g"}] $net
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
