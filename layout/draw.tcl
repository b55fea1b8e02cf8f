# SUBCIA layout helpers for Magic (sky130A): device cells from the kit's own generators, rows of
# guarded segments, and channel wiring drawn by this script.
#
# Wiring scheme, the same everywhere:
#   li, met1   inside the kit's device cells (contacts, gate pads, resistor heads) and guard rings
#   met2       one vertical drop from every terminal (via1) to its net's track in the channel
#   met3       horizontal tracks in the channel above each row (the channel below for pins marked dn)
#   met4       one vertical spine a net, joining its tracks in different channels (via3); MIM top plates
# Every row sends its pins to its own channel, so no two drops in a channel come from different rows.
# Units are um; every coordinate is rounded to Magic's 0.005 um grid.

namespace eval lay {
    variable DEV           ;# device cell name -> geometry dict
    variable rows {}       ;# row index -> dict (segments, items)
    variable pins {}       ;# {net chan x y dir kind group}
    variable items {}      ;# {group row op args...} drawing operations with row-relative y
    # Pitches and clearances (um)
    variable PGAP 1.0      ;# between placements in one segment
    variable SGAP 2.2      ;# between segments (n-well to n-well of other nets 1.27 um and more)
    variable RING 1.0      ;# placement edge to guard-ring contact centre
    variable TPITCH 0.8    ;# met3 track pitch (0.34 wide, 0.46 apart)
    variable SPITCH 0.8    ;# met4 spine pitch
    variable CHMARGIN 1.0  ;# channel edge to first/last track
}

proc lay::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc lay::bx {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}
proc lay::rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# Vias drawn by the kit's procedures (each paints the cut and both metals' enclosures).
proc lay::via {kind x y} {
    switch $kind {
        mcon { bx [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]; sky130::mcon_draw }
        via1 { bx [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]; sky130::via1_draw }
        via2 { bx [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]; sky130::via2_draw }
        via3 { bx [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]; sky130::via3_draw }
    }
}
proc lay::+ {a b} { expr {$a + $b} }
proc lay::- {a b} { expr {$a - $b} }

# Read the rectangles of a saved cell: layer -> list of {x1 y1 x2 y2} in um.
proc lay::readmag {name} {
    set f [open $name.mag]; set txt [read $f]; close $f
    set layer ""; set out [dict create]; set u 0.01
    foreach line [split $txt \n] {
        # magscale a b: one unit of the file is a/b of the 0.01 um lambda (none: one lambda)
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set u [expr {0.01 * $a / $b}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    return $out
}
proc lay::bbox {rects {skip {checkpaint}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rl} $rects {
        if {[lsearch $skip $layer] >= 0} continue
        foreach r $rl {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}
proc lay::ctr {r} { lassign $r a b c d; list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}] }

# Sizes of a schematic's devices from its SPICE netlist (xschem's, continuation lines joined):
# instance name without its X -> {type W L nf}, type as the kit's generator names it.
proc lay::spice_sizes {file} {
    set f [open $file]; set txt [string map {"\n+" " "} [read $f]]; close $f
    set out [dict create]
    foreach line [split $txt \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set t ""; set w ""; set l ""; set nf 1
        foreach tok $line {
            regexp {^sky130_fd_pr__(\S+)$} $tok -> t
            regexp {^W=(\S+)$} $tok -> w
            regexp {^L=(\S+)$} $tok -> l
            regexp {^nf=(\S+)$} $tok -> nf
        }
        if {$t ne "" && $w ne "" && $l ne ""} { dict set out $name [list $t $w $l $nf] }
    }
    if {![dict size $out]} { error "no devices read from $file" }
    return $out
}

# One device cell from the kit's generator, drawn once and reused. Returns the cell name.
#   mos: columns (diffusion contacts, left to right) and gate pads (top contacts, one a finger)
#   res: top and bottom heads;  cap: top plate (met4) and bottom plate's met4 tab
proc lay::device {type w l {nf 1}} {
    variable DEV
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}"]
    if {[info exists DEV($name)]} { return $name }
    load $name
    box values 0 0 0 0   ;# the generators draw around the box's corner
    switch -glob $type {
        *fet* {
            set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
                [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1 \
                      viasrc 100 viadrn 100 viagate 100]]
            sky130::sky130_fd_pr__${type}_draw $p
        }
        res_high_po* {
            set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l guard 0]]
            sky130::sky130_fd_pr__${type}_draw $p
        }
        cap_mim_m3_1 {
            set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
            sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
        }
    }
    save $name
    set r [readmag $name]
    set d [dict create bbox [bbox $r] type $type]
    switch -glob $type {
        *fet* {
            set gtop -1e9
            dict for {layer rl} $r {
                if {[string match *mos* $layer]} {
                    foreach g $rl { set gtop [expr {max($gtop, [lindex $g 3])}] }
                }
            }
            set cols {}; set pads {}
            foreach v [dict get $r viali] {
                lassign [ctr $v] x y
                if {$y > $gtop} { lappend pads [list $x $y] } else { lappend cols [list $x $y] }
            }
            dict set d cols [lsort -real -index 0 $cols]
            dict set d pads [lsort -real -index 0 $pads]
            if {[llength [dict get $d cols]] != $nf + 1 || [llength [dict get $d pads]] != $nf} {
                error "device $name: [llength $cols] columns and [llength $pads] pads for nf=$nf"
            }
        }
        res_high_po* {
            set heads [lsort -real -index 1 [lmap v [dict get $r viali] {ctr $v}]]
            dict set d bot [lindex $heads 0]
            dict set d top [lindex $heads end]
        }
        cap_mim_m3_1 {
            set c [lindex [dict get $r mimcapcontact] 0]
            foreach cc [dict get $r mimcapcontact] {
                if {[lindex $cc 3] - [lindex $cc 1] > [lindex $c 3] - [lindex $c 1]} { set c $cc }
            }
            dict set d top [list [lindex [ctr $c] 0] [lindex $c 3]]
            set v [lindex [dict get $r via3] 0]
            dict set d bot [list [lindex [ctr $v] 0] [lindex $v 3]]
        }
    }
    set DEV($name) $d
    return $name
}

# Guard ring cell: kind n = p+ substrate ring (for NMOS and resistors), p = n+ ring in an n-well
# (the well covers the ring and all inside it). gw, gh between contact centres.
proc lay::ring {kind gw gh} {
    variable DEV
    set name [string map {. p} "ring${kind}_${gw}x${gh}"]
    if {[info exists DEV($name)]} { return $name }
    load $name
    box values 0 0 0 0
    if {$kind eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    }
    dict set p full_metal 1
    sky130::guard_ring $gw $gh $p
    save $name
    set DEV($name) [dict create bbox [bbox [readmag $name]] type ring]
    return $name
}

# ---- Rows: segments of placements, laid out left to right from x = 0 of their group ----
#   placement:  {mos TYPE W L NF COLNETS GATENETS}   W is a finger's width; COLNETS left to right,
#                                                    ~NET for a column that gets no wire
#               {res TYPE W L TOPNET BOTNET}         one resistor unit; top head up, bottom head down
#               {chain TYPE W L N NETP NETM}         N units in series, joined head to head (met1)
#               {cap W L TOPNET BOTNET}              MIM; both plates reached on met4
#   segment:    {RING BODYNET PLACEMENTS}            RING n (substrate ring), p (n-well ring), - none

proc lay::item {group row args} { variable items; lappend items [list $group $row {*}$args] }
proc lay::pin {group row net dir x y kind} {
    variable pins; lappend pins [list $net $row $dir $x $y $kind $group]
}
proc lay::extent {row lo hi} {
    variable rows
    if {![dict exists $rows $row]} { dict set rows $row [list $lo $hi]; return }
    lassign [dict get $rows $row] a b
    dict set rows $row [list [expr {min($a,$lo)}] [expr {max($b,$hi)}]]
}

# A MIM keeps 1.34 um from unrelated met3: its placement box is its cell's grown by 1.2 um.
proc lay::pbox {pl} {
    variable DEV
    lassign [dict get $DEV([pcell $pl]) bbox] x1 y1 x2 y2
    set m [expr {[lindex $pl 0] eq "cap" ? 1.2 : 0}]
    list [- $x1 $m] [- $y1 $m] [+ $x2 $m] [+ $y2 $m]
}
proc lay::pcell {pl} {
    switch [lindex $pl 0] {
        mos   { lassign $pl - t w l nf; return [device $t $w $l $nf] }
        res   { lassign $pl - t w l;    return [device $t $w $l] }
        chain { lassign $pl - t w l;    return [device $t $w $l] }
        cap   { lassign $pl - w l;      return [device cap_mim_m3_1 $w $l] }
    }
}
proc lay::pwidth {pl} {
    variable DEV; variable PGAP
    lassign [pbox $pl] x1 y1 x2 y2
    if {[lindex $pl 0] eq "chain"} { return [expr {[lindex $pl 4] * ($x2 - $x1 + $PGAP) - $PGAP}] }
    return [expr {$x2 - $x1}]
}

# Draw one placement with its left edge at x, centred on y = 0 of the row.
proc lay::place {group row x pl} {
    variable DEV; variable PGAP
    set c [pcell $pl]; set d $DEV($c)
    lassign [pbox $pl] x1 y1 x2 y2
    set px [expr {$x - $x1}]; set py [expr {-($y1 + $y2) / 2.0}]
    switch [lindex $pl 0] {
        mos {
            lassign $pl - t w l nf colnets gatenets
            if {[llength $colnets] != $nf + 1 || [llength $gatenets] != $nf} {
                error "placement $pl: needs [expr {$nf+1}] column nets and $nf gate nets"
            }
            item $group $row inst $c $px $py
            foreach cxy [dict get $d cols] net $colnets {
                # a column named ~NET is joined by the diffusion alone (the inner nodes of a series stack)
                if {[string index $net 0] eq "~"} continue
                lassign $cxy cx cy; pin $group $row $net up [+ $px $cx] [+ $py $cy] v1
            }
            foreach gxy [dict get $d pads] net $gatenets {
                lassign $gxy gx gy; pin $group $row $net up [+ $px $gx] [+ $py $gy] v1
            }
        }
        res {
            lassign $pl - t w l top bot
            item $group $row inst $c $px $py
            lassign [dict get $d top] tx ty; pin $group $row $top up [+ $px $tx] [+ $py $ty] v1
            lassign [dict get $d bot] bx by; pin $group $row $bot dn [+ $px $bx] [+ $py $by] v1
        }
        chain {
            lassign $pl - t w l n netp netm
            set pitch [expr {$x2 - $x1 + $PGAP}]
            lassign [dict get $d top] tx ty; lassign [dict get $d bot] bx by
            for {set k 0} {$k < $n} {incr k} {
                set ux [expr {$px + $k * $pitch}]
                item $group $row inst $c $ux $py
                if {$k < $n - 1} {
                    # unit k joins unit k+1 at the bottom heads when k is even, at the top when odd
                    set jy [expr {$py + ($k % 2 == 0 ? $by : $ty)}]
                    item $group $row rect metal1 [+ $ux $tx] [- $jy 0.2] [expr {$ux + $pitch + $tx}] [+ $jy 0.2]
                }
            }
            pin $group $row $netp up [+ $px $tx] [+ $py $ty] v1
            if {$n % 2} { error "chain $pl: an even count ends both ends at the top heads" }
            pin $group $row $netm up [expr {$px + ($n-1)*$pitch + $tx}] [+ $py $ty] v1
        }
        cap {
            lassign $pl - w l top bot
            item $group $row inst $c $px $py
            lassign [dict get $d top] tx ty; pin $group $row $top up [+ $px $tx] [+ $py $ty] m4
            lassign [dict get $d bot] bx by; pin $group $row $bot up [+ $px $bx] [+ $py $by] m4
        }
    }
    extent $row [+ $py $y1] [+ $py $y2]
}

# Lay out one segment from x0; returns the x where the next segment may start.
proc lay::segment {group row x0 seg} {
    variable DEV; variable PGAP; variable RING
    lassign $seg rk body pls
    set W [expr {-$PGAP}]; set H 0
    foreach pl $pls {
        lassign [pbox $pl] x1 y1 x2 y2
        set W [expr {$W + [pwidth $pl] + $PGAP}]
        set H [expr {max($H, $y2 - $y1)}]
    }
    if {$rk eq "-"} {
        set left $x0; set right [+ $x0 $W]
    } else {
        # ring size a multiple of 0.02 um (its half on the 0.01 um grid keeps the kit's ring whole)
        set gw [format %.2f [expr {ceil(($W + 2*$RING) / 0.02) * 0.02}]]
        set gh [format %.2f [expr {ceil(($H + 2*$RING) / 0.02) * 0.02}]]
        set rc [ring $rk $gw $gh]
        lassign [dict get $DEV($rc) bbox] rx1 ry1 rx2 ry2
        set cx [expr {$x0 - $rx1}]
        item $group $row inst $rc $cx 0
        extent $row $ry1 $ry2
        # ring tap: mcon and via1 in its top-left corner, where the ring's li has no tap contact
        pin $group $row $body up [expr {$cx - $gw/2.0 + 0.2}] [expr {$gh/2.0}] ring
        set left [expr {$cx - $W/2.0}]; set right [expr {$x0 + $rx2 - $rx1}]
    }
    set x $left
    foreach pl $pls { place $group $row $x $pl; set x [expr {$x + [pwidth $pl] + $PGAP}] }
    return $right
}

# Lay out a row of segments for one group; returns the group's width in this row.
proc lay::row {group row segs} {
    variable SGAP
    set x 0
    foreach s $segs { set x [expr {[segment $group $row $x $s] + $SGAP}] }
    return [expr {$x - $SGAP}]
}

# ---- Channels and spines ----

# Channel of a pin: the one above its row, or below for a pin marked dn.
proc lay::chan {p} { lassign $p net row dir; expr {$dir eq "up" ? $row : $row - 1} }

# net -> sorted list of the channels it has pins in
proc lay::netchans {} {
    variable pins
    set d [dict create]
    foreach p $pins { dict lappend d [lindex $p 0] [chan $p] }
    dict for {n cl} $d { dict set d $n [lsort -integer -unique $cl] }
    return $d
}

# Assign tracks, stack channels and rows bottom-up, then draw everything.
#   goff: group -> x offset;  spinex: net -> x of its met4 spine;  ports: nets labelled on met4
proc lay::finish {goff spinex ports} {
    variable pins; variable items; variable rows; variable TPITCH; variable CHMARGIN
    # absolute x of every pin; pins a channel
    set byc [dict create]
    foreach p $pins {
        lassign $p net row dir x y kind group
        dict lappend byc [chan $p] [list $net [expr {$x + [dict get $goff $group]}] $y $kind $row $dir]
    }
    # no two drops of different nets too close in one channel
    dict for {c pl} $byc {
        set s [lsort -real -index 1 $pl]
        for {set i 1} {$i < [llength $s]} {incr i} {
            lassign [lindex $s $i-1] n1 x1 - k1; lassign [lindex $s $i] n2 x2 - k2
            set need [expr {($k1 eq "m4" || $k2 eq "m4") ? 0.8 : 0.46}]
            if {$n1 ne $n2 && $x2 - $x1 < $need} { error "channel $c: $n1 at $x1 and $n2 at $x2 too close" }
        }
    }
    # tracks: one interval a net a channel, packed left edge first
    set track [dict create]; set ntr [dict create]
    dict for {c pl} $byc {
        set iv [dict create]
        foreach q $pl {
            lassign $q net x
            if {[dict exists $iv $net]} {
                lassign [dict get $iv $net] a b
                dict set iv $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
            } else { dict set iv $net [list $x $x] }
        }
        dict for {net ab} $iv {
            if {[dict exists $spinex $net]} {
                lassign $ab a b; set sx [dict get $spinex $net]
                dict set iv $net [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
            }
        }
        set ivl {}
        dict for {net ab} $iv { lappend ivl [list $net {*}$ab] }
        set last {}
        foreach e [lsort -real -index 1 $ivl] {
            lassign $e net a b
            set k 0
            while {$k < [llength $last] && [lindex $last $k] + 1.0 > $a} { incr k }
            if {$k == [llength $last]} { lappend last $b } else { lset last $k $b }
            set m [expr {max(0.25, (1.0 - ($b - $a)) / 2.0)}]
            dict set track $c,$net [list $k [expr {$a - $m}] [expr {$b + $m}]]
        }
        dict set ntr $c [llength $last]
    }
    # stack: channel -1, row 0, channel 0, row 1, ...
    set rmax [lindex [lsort -integer [dict keys $rows]] end]
    set y 0.0; set yc [dict create]; set ych [dict create]
    for {set r 0} {$r <= $rmax + 1} {incr r} {
        set c [expr {$r - 1}]
        set n [expr {[dict exists $ntr $c] ? [dict get $ntr $c] : 0}]
        dict set ych $c $y
        set y [expr {$y + 2*$CHMARGIN + max($n - 1, 0) * $TPITCH}]
        if {$r > $rmax} break
        lassign [dict get $rows $r] lo hi
        dict set yc $r [g [expr {$y - $lo}]]
        set y [expr {$y + $hi - $lo}]
    }
    variable ych_ $ych; variable trk_ $track
    # devices, rings and local wiring
    foreach it $items {
        lassign $it group row op
        set dx [dict get $goff $group]; set dy [dict get $yc $row]
        switch $op {
            inst { lassign $it - - - cell x y
                   box values 0 0 0 0
                   getcell $cell child 0 0 parent [g [+ $x $dx]]um [g [+ $y $dy]]um }
            rect { lassign $it - - - layer x1 y1 x2 y2
                   rect $layer [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy] }
        }
    }
    # drops from every pin to its track
    dict for {c pl} $byc {
        foreach q $pl {
            lassign $q net x y kind row dir
            set y [+ $y [dict get $yc $row]]; set t [ty $c $net]
            switch $kind {
                ring { via mcon $x $y; via via1 $x $y }
                v1   { via via1 $x $y }
            }
            if {$kind eq "m4"} {
                rect metal4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $t 0.2]
                via via3 $x $t
            } else {
                if {$dir eq "up"} { rect metal2 [- $x 0.15] [- $y 0.18] [+ $x 0.15] [+ $t 0.19]
                } else {            rect metal2 [- $x 0.15] [- $t 0.19] [+ $x 0.15] [+ $y 0.18] }
                via via2 $x $t
            }
        }
    }
    # tracks
    dict for {key v} $track {
        lassign [split $key ,] c net; lassign $v k a b
        set t [ty $c $net]
        rect metal3 $a [- $t 0.17] $b [+ $t 0.17]
    }
    # spines
    set nc [netchans]
    dict for {net sx} $spinex {
        set ts [lmap c [dict get $nc $net] {ty $c $net}]
        set lo [tcl::mathfunc::min {*}$ts]; set hi [expr {max([tcl::mathfunc::max {*}$ts], $lo + 0.8)}]
        rect metal4 [- $sx 0.17] [- $lo 0.2] [+ $sx 0.17] [+ $hi 0.2]
        foreach t $ts { via via3 $sx $t }
        if {[lsearch $ports $net] >= 0} {
            bx [- $sx 0.1] [- $hi 0.1] [+ $sx 0.1] [+ $hi 0.1]
            label $net c metal4
        }
    }
    return $y
}

# y of a net's track in channel c
proc lay::ty {c net} {
    variable ych_; variable trk_; variable TPITCH; variable CHMARGIN
    expr {[dict get $ych_ $c] + $CHMARGIN + [lindex [dict get $trk_ $c,$net] 0] * $TPITCH}
}
