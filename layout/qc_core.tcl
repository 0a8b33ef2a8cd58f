# qc_core layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/qc_core.tcl
# Devices are the kit's PCells from layout/devices.py, read readonly; this script places and wires them.
#
# Floorplan. The antenna half (y > 0) and the dummy half (y < 0) are mirror images about y = 0.
# Rows of devices are stacked away from the axis with a routing channel under each row: devices reach
# the channel on metal2 (metal4 from a MIM or a rail), each net has one metal3 track in each half of a
# channel, and nets that leave a channel run on metal4 trunks along the left edge, where the ports are.
# Transistor units sit on rails of their own row. The output pair, the buffers and the cascode lower
# devices are interleaved unit by unit next to the axis, so the mirror swaps antenna and dummy units
# column by column.

set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file delete -force $out/qc_core.mag

gds readonly true
gds flatglob *
foreach file [lsort [glob $out/devices/*.gds]] {
    gds read $file
}
load qc_core
box 0um 0um 0um 0um

set mode measure
set sy 1
set base 0
set cursor 0
set row ""

proc f {v} { return [format %.3f $v] }

# geometry in the current half: y is local, away from the axis
proc Y {y} {
    global sy base
    return [expr {$sy * ($base + $y)}]
}

proc rect {layer x1 y1 x2 y2} {
    global mode
    if {$mode ne "draw"} return
    set ya [Y $y1]
    set yb [Y $y2]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box [f $x1]um [f $ya]um [f $x2]um [f $yb]um
    paint $layer
}

proc extent {ylo yhi} {
    global mode rowlo rowhi row
    if {$mode ne "measure"} return
    if {$ylo < $rowlo($row)} { set rowlo($row) $ylo }
    if {$yhi > $rowhi($row)} { set rowhi($row) $yhi }
}

proc place {cell name x y} {
    global mode sy
    if {$mode ne "draw"} return
    box [f $x]um [f [Y $y]]um [f $x]um [f [Y $y]]um
    if {$sy < 0} { append cell _m }
    getcell $cell
    identify $name
}

# a device pin led to the row's channel below (down) or above (up)
proc stub {net side x1 x2 y {kind m2}} {
    global mode row stubs
    if {$mode eq "measure"} {
        lappend stubs($row,$side) $net
        return
    }
    global trackmid trackw base trackx
    set key $row,$side,$net
    set yt [expr {$trackmid($key) - $base}]
    set half [expr {$trackw($net) / 2.0}]
    if {$side eq "up"} {
        set y2 [expr {$yt + $half}]
    } else {
        set y2 [expr {$yt - $half}]
    }
    if {$kind eq "m2"} {
        rect metal2 $x1 $y $x2 $y2
        rect via2 $x1 [expr {$yt - $half}] $x2 [expr {$yt + $half}]
    } else {
        rect metal4 $x1 $y $x2 $y2
        rect via3 $x1 [expr {$yt - $half}] $x2 [expr {$yt + $half}]
    }
    if {[info exists trackx($key)]} {
        lassign $trackx($key) lo hi
        set trackx($key) [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
    } else {
        set trackx($key) [list $x1 $x2]
    }
}

proc advance {width {gap 0}} {
    global cursor
    set cursor [expr {$cursor + $width + $gap}]
}

# lone npn13G2 unit: collector bar on top, base bar below, emitter pad on metal2
proc npn {name c b e} {
    global cursor
    set x [expr {$cursor + 3.35}]
    place npn $name $x 0
    extent -3.33 3.78
    rect metal1 [expr {$x + 0.175}] 1.01 [expr {$x + 0.925}] 1.76
    rect via1 [expr {$x + 0.175}] 1.01 [expr {$x + 0.925}] 1.76
    stub $c up [expr {$x + 0.175}] [expr {$x + 0.925}] 1.01
    stub $e up [expr {$x - 0.925}] [expr {$x - 0.125}] 0
    rect metal1 [expr {$x - 0.4}] -1.76 [expr {$x + 0.4}] -1.02
    rect via1 [expr {$x - 0.4}] -1.76 [expr {$x + 0.4}] -1.26
    stub $b down [expr {$x - 0.4}] [expr {$x + 0.4}] -1.26
    advance 6.7
}

# units k = from .. to-1 of one stem and its nets (collector, base, emitter); a second stem takes the odd places
proc units {from to even {odd ""}} {
    if {$odd eq ""} { set odd $even }
    set list {}
    for {set k $from} {$k < $to} {incr k} {
        lassign [expr {$k % 2 ? $odd : $even}] stem c b e
        lappend list [list ${stem}_$k $c $b $e]
    }
    return $list
}

# npn13G2 units in a row on their own rails: emitters on metal3 over the emitter pads, collectors on
# metal4 above, bases on metal4 below; each rail leaves at the row's left end on metal4
proc unitrow {units} {
    global cursor railw
    set cn {}
    set en {}
    set bn {}
    foreach unit $units {
        lassign $unit name c b e
        if {$c ni $cn} { lappend cn $c }
        if {$e ni $en} { lappend en $e }
        if {$b ni $bn} { lappend bn $b }
    }
    if {[llength $en] > 2} { error "unit row with more than two emitter nets: $en" }

    # rail bands
    if {[llength $en] == 1} {
        set ey([lindex $en 0]) {-0.7 0.7}
    } elseif {[info exists railw([lindex $en 0])]} {
        set ey([lindex $en 0]) {0.15 1.95}
        set ey([lindex $en 1]) {-1.95 -0.15}
    } else {
        set ey([lindex $en 0]) {0.25 0.75}
        set ey([lindex $en 1]) {-0.75 -0.25}
    }
    set y 2.4
    foreach net $cn {
        set rw [expr {[info exists railw($net)] ? $railw($net) : 0.6}]
        set cy($net) [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rw + 1.0}]
    }
    set top [expr {max($y, 3.78)}]
    set y -2.4
    foreach net $bn {
        set rw [expr {[info exists railw($net)] ? $railw($net) : 0.6}]
        set by($net) [list [expr {$y - $rw}] $y]
        set y [expr {$y - $rw - 1.0}]
    }
    set bottom [expr {min($y, -3.33)}]

    # exits: the rail farthest from the units leaves nearest to them
    set up [concat [lreverse $cn] $en]
    set down [lreverse $bn]
    set pitch 2.2
    set x0 [expr {$cursor + max([llength $up], [llength $down]) * $pitch}]
    set x1 [expr {$x0 + [llength $units] * 6.7}]
    set k [llength $up]
    foreach net $up { set exit($net,up) [expr {$cursor + [incr k -1] * $pitch}] }
    set k [llength $down]
    foreach net $down { set exit($net,down) [expr {$cursor + [incr k -1] * $pitch}] }
    foreach net $cn {
        lassign $cy($net) ya yb
        set xe $exit($net,up)
        rect metal4 $xe $ya $x1 $yb
        stub $net up $xe [expr {$xe + max(0.8, $yb - $ya)}] $ya m4
    }
    foreach net $en {
        lassign $ey($net) ya yb
        set xe $exit($net,up)
        rect metal3 $xe $ya [expr {$x1 - 2.4}] $yb
        set ew [expr {min(1.8, max(0.8, $yb - $ya))}]
        rect via3 $xe $ya [expr {$xe + $ew}] $yb
        stub $net up $xe [expr {$xe + $ew}] $ya m4
    }
    foreach net $bn {
        lassign $by($net) ya yb
        set xe $exit($net,down)
        rect metal4 $xe $ya $x1 $yb
        stub $net down $xe [expr {$xe + max(0.8, $yb - $ya)}] $yb m4
    }

    # units
    set x [expr {$x0 + 3.35}]
    foreach unit $units {
        lassign $unit name c b e
        place npn $name $x 0
        lassign $ey($e) ya yb
        rect via2 [expr {$x - 0.6}] [expr {max($ya, -0.7)}] [expr {$x + 0.6}] [expr {min($yb, 0.7)}]
        rect metal1 [expr {$x + 0.175}] 1.01 [expr {$x + 0.925}] 1.76
        rect via1 [expr {$x + 0.175}] 1.01 [expr {$x + 0.925}] 1.76
        lassign $cy($c) ya yb
        rect metal2 [expr {$x + 0.175}] 1.01 [expr {$x + 0.925}] $yb
        rect via2 [expr {$x + 0.175}] $ya [expr {$x + 0.925}] $yb
        rect via3 [expr {$x + 0.175}] $ya [expr {$x + 0.925}] $yb
        rect metal1 [expr {$x - 0.4}] -1.76 [expr {$x + 0.4}] -1.02
        rect via1 [expr {$x - 0.4}] -1.76 [expr {$x + 0.4}] -1.26
        lassign $by($b) ya yb
        rect metal2 [expr {$x - 0.4}] $ya [expr {$x + 0.4}] -1.26
        rect via2 [expr {$x - 0.4}] $ya [expr {$x + 0.4}] $yb
        rect via3 [expr {$x - 0.4}] $ya [expr {$x + 0.4}] $yb
        set x [expr {$x + 6.7}]
    }
    extent $bottom $top
    advance [expr {$x1 - $cursor}] 1.0
}

# npn13G2 with four emitters (tail source)
proc npn4 {name c b e} {
    global cursor
    set x [expr {$cursor + 3.35}]
    place npn4 $name $x 0
    extent -3.33 3.78
    rect metal1 [expr {$x + 3.0}] 1.02 [expr {$x + 6.4}] 1.77
    rect via1 [expr {$x + 3.0}] 1.02 [expr {$x + 6.4}] 1.77
    stub $c up [expr {$x + 3.0}] [expr {$x + 6.4}] 1.02
    stub $e up [expr {$x - 0.925}] [expr {$x + 2.7}] 0
    rect metal1 [expr {$x + 2.5}] -1.76 [expr {$x + 3.3}] -1.02
    rect via1 [expr {$x + 2.5}] -1.76 [expr {$x + 3.3}] -1.26
    stub $b down [expr {$x + 2.5}] [expr {$x + 3.3}] -1.26
    advance 12.25 1.0
}

# rppd or rhigh body along y: pin a at the bottom contact, pin b at the top
proc res {cell name w l a b} {
    global cursor
    set x [expr {$cursor + 0.2}]
    place $cell $name $x 0
    extent -0.8 [expr {$l + 0.8}]
    set x1 [expr {$x + 0.02}]
    set x2 [expr {$x + $w - 0.02}]
    rect metal1 $x1 -0.8 $x2 -0.13
    rect via1 $x1 -0.8 $x2 -0.43
    stub $a down $x1 $x2 -0.43
    rect metal1 $x1 [expr {$l + 0.13}] $x2 [expr {$l + 0.8}]
    rect via1 $x1 [expr {$l + 0.43}] $x2 [expr {$l + 0.8}]
    stub $b up $x1 $x2 [expr {$l + 0.43}]
    advance [expr {$w + 0.4}] 1.0
}

# folded resistor from the kit PCell: both pins on the bottom contacts
proc resfold {cell name l span a b} {
    global cursor
    set x [expr {$cursor + 0.2}]
    place $cell $name $x 0
    extent -0.8 [expr {$l + 0.61}]
    foreach net [list $a $b] dx [list 0 $span] {
        set x1 [expr {$x + $dx + 0.02}]
        set x2 [expr {$x + $dx + 0.48}]
        rect metal1 $x1 -0.8 $x2 -0.13
        rect via1 $x1 -0.8 $x2 -0.43
        stub $net down $x1 $x2 -0.43
    }
    advance [expr {$span + 0.9}] 1.0
}

# MIM: top plate (metal6) led up through a metal5 island, bottom plate (metal5) led down, both on metal4
proc cap {cell name side top bottom} {
    global cursor
    set x [expr {$cursor + 0.6}]
    place $cell $name $x 0
    set c [expr {$x + $side / 2.0}]
    set sw [expr {min(2.0, max(0.8, $side - 0.4))}]
    set s1 [expr {$c - $sw / 2.0}]
    set s2 [expr {$c + $sw / 2.0}]
    set t1 [expr {$c - 0.9}]
    set t2 [expr {$c + 0.9}]
    set ytop [expr {$side + 0.6 + 0.6}]
    if {$side < 4} { rect metal6 [expr {$x - 0.1}] -0.1 [expr {$x + $side + 0.1}] [expr {$side + 0.1}] }
    rect metal6 $t1 [expr {$side / 2.0}] $t2 [expr {$ytop + 1.8}]
    rect metal5 $t1 $ytop $t2 [expr {$ytop + 1.8}]
    rect via5 [expr {$c - 0.45}] [expr {$ytop + 0.45}] [expr {$c + 0.45}] [expr {$ytop + 1.35}]
    rect via4 $s1 $ytop $s2 [expr {$ytop + 1.8}]
    stub $top up $s1 $s2 [expr {$ytop + 0.9}] m4
    rect metal5 [expr {$x - 0.6}] -2.0 [expr {$x + $side + 0.6}] -0.6
    rect via4 $s1 -2.0 $s2 -0.8
    stub $bottom down $s1 $s2 -1.4 m4
    extent -2.0 [expr {$ytop + 1.8}]
    advance [expr {$side + 1.2}] 1.6
}

# MOS from the kit PCell, fingers along y: sources down, drains up, gate bar on top, tie strip on the left
proc mos {type cell name wf l ng d g s {flip 0}} {
    global cursor
    set p [expr {$l + 0.38}]
    set x [expr {$cursor + 3.2}]
    place $cell $name $x 0
    set right [expr {$x + $ng * $p + 0.3}]
    rect poly [expr {$x - 0.8}] [expr {$wf + 0.13}] [expr {$x + 0.34 + ($ng - 1) * $p + $l}] [expr {$wf + 0.53}]
    rect pc [expr {$x - 0.8}] [expr {$wf + 0.13}] [expr {$x - 0.4}] [expr {$wf + 0.53}]
    rect metal1 [expr {$x - 1.4}] [expr {$wf + 0.13}] [expr {$x - 0.4}] [expr {$wf + 0.53}]
    rect via1 [expr {$x - 1.4}] [expr {$wf + 0.13}] [expr {$x - 1.0}] [expr {$wf + 0.53}]
    stub $g up [expr {$x - 1.4}] [expr {$x - 1.0}] [expr {$wf + 0.13}]
    # an n device longer than the latch-up reach (any N+ within 20 um of a substrate tie) also gets a
    # substrate strip along its grounded sources, in the channel margin below the row where no metal1
    # runs; each source stub takes it to gnd on via1
    set strip [expr {$type eq "n" && $right - $x > 20}]
    if {$strip} {
        if {$flip || $s ne "gnd"} { puts stderr "error: $name needs a substrate strip on grounded sources" }
        place ptapx_[string map {. p} [format %g [expr {$right - $x}]]] ${name}_strip $x -1.6
    }
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x + 0.07 + $k * $p}]
        set x1 [expr {$xs - 0.12}]
        set x2 [expr {$xs + 0.28}]
        set net [expr {$k % 2 ? $d : $s}]
        if {($k % 2) != $flip} {
            rect metal1 $x1 [expr {$wf - 0.45}] $x2 $wf
            rect via1 $x1 [expr {$wf - 0.45}] $x2 $wf
            stub $net up $x1 $x2 [expr {$wf - 0.45}]
        } else {
            rect metal1 $x1 0 $x2 0.45
            rect via1 $x1 0 $x2 0.45
            stub $net down $x1 $x2 0
            if {$strip} { rect via1 $x1 -1.45 $x2 -0.75 }
        }
    }
    set tie [string map {. p} [format %g $wf]]
    set ties [list [expr {$x - 3.0}]]
    if {$type eq "p" && $right - $x > 15} { lappend ties [expr {$right + 0.7}] }
    foreach xt $ties {
        if {$type eq "p"} {
            place ntap_$tie ${name}_tie[llength $ties] $xt 0
            rect via1 [expr {$xt + 0.08}] [expr {$wf - 0.6}] [expr {$xt + 0.92}] [expr {$wf - 0.11}]
            stub vcc up [expr {$xt + 0.08}] [expr {$xt + 0.92}] [expr {$wf - 0.6}]
        } else {
            place ptap_$tie ${name}_tie $xt 0
            rect via1 [expr {$xt + 0.08}] 0.11 [expr {$xt + 0.92}] 0.6
            stub gnd down [expr {$xt + 0.08}] [expr {$xt + 0.92}] 0.11
        }
    }
    set gap 1.0
    if {$type eq "p"} {
        set right [expr {max($right + 0.31, [lindex $ties end] + 1.24)}]
        rect nwell [expr {$x - 3.24}] -0.31 $right [expr {$wf + 0.31}]
        set gap 2.5
    }
    extent -0.31 [expr {$wf + 0.53}]
    advance [expr {$right - $cursor + 0.3}] $gap
}

# substrate tie
proc ptap {} {
    global cursor row
    set x [expr {$cursor + 0.5}]
    place ptap_1 tie_[string map {, _} $row]_[expr {int($cursor)}] $x 0
    rect via1 [expr {$x + 0.08}] 0.11 [expr {$x + 0.92}] 0.89
    stub gnd down [expr {$x + 0.08}] [expr {$x + 0.92}] 0.11
    extent -0.1 1.1
    advance 2.0 1.0
}

# net names of each half: own nets first, the partner half's after
proc nets {half} {
    global N
    array unset N
    if {$half eq "top"} {
        lassign {t b la ld c3 c4 e5 e6} o p q qp cq cqp eq eqp
    } else {
        lassign {b t ld la c4 c3 e6 e5} o p q qp cq cqp eq eqp
    }
    foreach {key value} [list q $q qp $qp cq $cq cqp $cqp eq $eq eqp $eqp] { set N($key) $value }
    foreach stem {lo b eb lb gl m lc lm vd} {
        set N($stem) $stem$o
        set N(${stem}p) $stem$p
    }
    for {set k 0} {$k < 6} {incr k} {
        set N(p$k) p$o$k
        set N(s$k) s$o$k
        if {$half eq "top"} {
            set N(pg$k) vcc
            set N(sg$k) [expr {$k >= 4 ? "vcc" : "gnd"}]
        } else {
            set N(pg$k) ptrim$k
            set N(sg$k) ctrim$k
        }
    }
    set N(es) es$o
    set N(x) [string map {t X b B} $o]
}

# rows next to the axis: output pair, buffers and cascode lower devices, own and partner units alternating
proc row1 {half} {
    global N
    # Gm1 pair and its tail beside the output pair, so that the tail node stays small
    if {$half eq "top"} {
        npn4 XQt3 t3 bt3 et3
        unitrow [units 1 5 {XQ3 c3 c1 e3}]
        res rp_e3 XRe3 8 1.98 t3 e3
        res rp_l3 XRl3 4 2.04 c3 vcc
    } else {
        advance 12.25 1.0
        unitrow [units 1 5 {XQ4 c4 c2 e4}]
        res rp_e3 XRe4 8 1.98 t3 e4
        res rp_l3 XRl4 4 2.04 c4 vcc
    }
    unitrow [units 0 6 [list $N(x)Q5 $N(q) $N(cq) $N(eq)] [list $N(x)Q6 $N(qp) $N(cqp) $N(eqp)]]
    unitrow [units 0 8 [list $N(x)QBo $N(lo) $N(b) $N(eb)] [list $N(x)QBp $N(lop) $N(bp) $N(ebp)]]
    unitrow [units 0 16 [list $N(x)QLo $N(m) $N(gl) $N(lc)] [list $N(x)QLp $N(mp) $N(glp) $N(lcp)]]
    ptap
}

proc row2 {half} {
    global N
    unitrow [units 0 14 [list $N(x)QD vcc $N(vd) $N(m)]]
    unitrow [units 0 16 [list $N(x)QLp2 $N(mp) $N(glp) $N(lcp)] [list $N(x)QLo2 $N(m) $N(gl) $N(lc)]]
    ptap
}

proc row3 {half} {
    global N
    unitrow [units 0 16 [list $N(x)QU p3 vbu $N(m)]]
    unitrow [units 14 32 [list $N(x)QD vcc $N(vd) $N(m)]]
    ptap
}

# capacitors and resistors on the radio-frequency nodes, next to the rows that they serve
proc rowrf {half} {
    global N
    cap cm_26 $N(x)Cant 26 $N(q) [expr {$half eq "top" ? "p2" : "dp"}]
    cap cm_n $N(x)Cn 2.45 $N(q) $N(cqp)
    # the dummy node's pad replica and rppd; the antenna half keeps their space free
    if {$half eq "bot"} {
        cap cm_pad XCdp 3.65 gnd dp
        res rp_dum XRdum 10 1.715 dp gnd
    } else {
        advance [expr {3.65 + 1.2 + 1.6 + 10 + 0.4 + 1.0}]
    }
    cap cm_25 $N(x)Cin 25.765 $N(q) $N(b)
    res rp_n $N(x)Rn 4 1.195 rb $N(b)
    cap cm_25 $N(x)Cc 25.765 $N(lo) $N(gl)
    res rp_cg $N(x)Rc 0.5 7.51 rc $N(gl)
    cap cm_big $N(x)Ce 36.46 $N(eb) $N(lb)
    res rp_eb $N(x)Re 4 2.35 $N(eb) $N(lb)
}

# gm2 capacitors
proc row4 {half} {
    global N
    cap cm_big $N(x)Cm 36.46 $N(m) $N(lm)
    cap cm_big $N(x)Cd 36.46 $N(vd) vcc
}

# gm2 resistors, phase switches and the dump string
proc row5 {half} {
    global N
    # phase bank: each capacitor beside its switch, whose drain leaves downwards with the bottom plate
    for {set k 0} {$k < 6} {incr k} {
        set side [lindex {1.555 2.22 3.165 4.5 6.39 9.06} $k]
        set wf [lindex {1.56 3.12 6.24 12.48 24.96 49.92} $k]
        cap cm_p$k $N(x)Cp$k $side $N(m) $N(p$k)
        mos n nm_phase$k $N(x)Mp$k $wf 0.13 2 $N(p$k) $N(pg$k) gnd 1
    }
    set from vcc
    for {set k 0} {$k < 6} {incr k} {
        set to [expr {$k == 5 ? $N(vd) : $N(s[expr {$k + 1}])}]
        set l [lindex {2.665 4.48 8.115 15.38 29.915 58.98} $k]
        res rp_st$k $N(x)Rs$k 10 $l $from $to
        mos p pm_dump $N(x)Ms$k 10 0.13 6 $to $N(sg$k) $from
        set from $to
    }
    npn $N(x)Qs $N(vd) ib $N(es)
    advance 0 1.0
    res rp_ref $N(x)Rse 1 7.47 $N(es) gnd
}

# transmit path: common-base unit, first pair and output tail resistor of each side
proc row6 {half} {
    global N
    if {$half eq "top"} {
        unitrow [units 1 3 {XQ1 c1 bcb e1}]
        res rp_s1 XRs1 4 2.275 s1 e1
        res rp_e1 XRe1 4 2.335 gnd x1
        res rp_c1 XRc1 4 2.81 c1 vcc
    } else {
        unitrow [units 1 3 {XQ2 c2 bcb e2}]
        advance 5.4
        res rp_e1 XRe2 4 2.335 gnd x2
        advance 5.4
    }
    res rp_e5 $N(x)Re5 40 0.81 et $N(eq)
}

proc row7 {half} {
    global N
    if {$half eq "top"} {
        cap cm_18 XCin 18 p1 s1
        cap cm_36 XCx1 36 x1 gnd
    } else {
        cap cm_36 XCx2 36 x2 gnd
        cap cm_26 XCc2 26 c2 gnd
    }
}

# shared bias: tail source and gm2 references above, master mirror and common-base bias below
proc row8 {half} {
    if {$half eq "top"} {
        res rp_t3 XRt3 10 0.695 gnd et3
        res rp_bt3 XRbt3 0.5 1.675 bt3 rt3
        npn XQr3 rt3 br3 er3
        advance 0 1.0
        resfold rp_x3 XRx3 50.45 2.0 rt3 br3
        res rp_r3 XRr3 0.5 6.055 er3 gnd
        mos n nm_tail XMt 10 0.5 93 tx gt gnd
        mos n nm_diode XMn0 5 0.5 1 gt0 gt0 gnd
        res rp_gt XRgt 0.5 10 gt0 gt
        npn XQrb rb xrb erb
        advance 0 1.0
        res rp_xb XRxb 0.5 2.44 xrb rb
        res rp_erb XRerb 1 9.905 erb gnd
        npn XQrc rc xrc erc
        advance 0 1.0
        resfold rp_xc XRxc 54.64 10.0 rc xrc
        res rp_erc XRerc 10 1.555 erc gnd
        res rp_bu XRbu 4 0.5 vbu vcc
        ptap
    } else {
        npn XQb0 ibt b0 eb0
        advance 0 1.0
        resfold rh_ibias XRx0 46.485 10.0 ibt b0
        res rp_b0 XRb0 0.5 3.62 eb0 gnd
        npn XQm0 pd0 ibt em0
        advance 0 1.0
        res rp_b0 XRm0 0.5 3.62 em0 gnd
        mos p pm_mir0 XMp0 11.8 0.5 2 pd0 pd0 vcc
        mos p pm_mir1 XMp1 8 0.5 2 rcb pd0 vcc
        mos p pm_mir1 XMp2 8 0.5 2 rt3 pd0 vcc
        mos p pm_mir3 XMp3 10 0.5 2 gt0 pd0 vcc
        npn XQrcb rcb brcb ercb
        advance 0 1.0
        resfold rp_xcb XRxcb 31 2.0 rcb brcb
        res rp_rcb XRrcb 0.5 16.46 ercb gnd
        res rp_bb XRbb 0.5 0.7 rcb bcb
        npn XQbias ib ib eref
        npn XQtf ptf ib etf
        npn XQm pm ib em
        advance 0 1.0
        res rp_ref XRref 1 7.47 eref gnd
        res rp_ref XRtf 1 7.47 etf gnd
        res rp_ref XRm 1 7.47 em gnd
        mos p pm_tf XMtf0 10 1 1 ptf ptf vcc
        mos p pm_tf XMtf1 10 1 1 ibt ptf vcc
        mos p pm_r0 XMr0 10 1 8 pm pm vcc
        mos p pm_r1 XMr1 10 1 24 rb pm vcc
        mos p pm_r2 XMr2 9.8 1 20 rc pm vcc
        ptap
    }
}

proc row9 {half} {
    if {$half eq "top"} {
        cap cm_14 XCbt3 14 bt3 gnd
        cap cm_20 XCgt 20 gt gnd
        cap cm_36 XCtx1 36 tx gnd
        cap cm_36 XCtx2 36 tx gnd
        cap cm_big XCrb 36.46 rb gnd
        cap cm_big XCrc 36.46 rc gnd
        cap cm_trap XCtr 8.93 ltr gnd
    } else {
        cap cm_20 XCibt 20 ibt gnd
        cap cm_10 XCpd 10 pd0 vcc
        cap cm_20 XCrcb 20 rcb gnd
        cap cm_36 XCbcb 36 bcb gnd
        cap cm_big XCib 36.46 ib gnd
        cap cm_bu XCbu 72.925 vbu gnd
    }
}

# supply decoupling
proc row10 {half} {
    if {$half eq "top"} {
        cap cm_30 XCdec1 30 vcc gnd
        cap cm_30 XCdec2 30 vcc gnd
        cap cm_30 XCdec3 30 vcc gnd
        cap cm_big XCv1 36.46 vcc gnd
    } else {
        cap cm_big XCv2 36.46 vcc gnd
        cap cm_big XCv3 36.46 vcc gnd
    }
}

# track and trunk widths (um) from the kit's 2 mA/um for metal2 to metal5, rated at 105 C
# a track carries one row's share, a trunk and its port the whole net's current
array set trackw {
    vcc 6 gnd 6 tx 7.5 et 7.5 e5 1.8 e6 1.8 la 1.8 ld 1.8 t3 1 c1 0.8 c2 0.8 e1 0.8 e2 0.8
    mt 1 mb 1 lct 1 lcb 1 lot 1 lob 1 ebt 1 ebb 1 lbt 1 lbb 1 p3 1.5 e3 0.6 e4 0.6
}
array set trunkw {vcc 16 gnd 16 la 4 ld 4 e5 4 e6 4 mt 2 mb 2 lct 2 lcb 2 p3 2.4}
array set railw {la 1.8 ld 1.8 e5 1.8 e6 1.8}

# ports, on the left edge: metal3 from the trunk across a row's band, where the trunk area has no metal3
set ports {p1 p2 p3 vcc gnd ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 ptrim0 ptrim1 ptrim2 ptrim3
    ptrim4 ptrim5 la ld e1 x1 e2 x2 c1 c2 c3 c4 et tx lbt lbb lot lob lct lcb lmt lmb ltr}

# radio-frequency nets run on trunks left of the rows, their ports on the left edge; bias and supply nets
# on trunks right of the rows, their ports on the right edge
# The receive nets sit nearest the rows and the transmit nets outside them, with a gap between the groups,
# in the trunk area and in every channel: a transmit net next to one Gm2 copy alone leaks past the
# cancellation.
set rx_nets {bt bb ebt ebb glt glb mt mb lot lob lct lcb p3 lbt lbb lmt lmb ltr}
set tx_nets {e5 e6 e3 e4 t3 s1 dp la ld c3 c4 c1 c2 e1 e2 x1 x2 p1 p2 et tx}
set trunk_order [concat $rx_nets $tx_nets]
set trunk_last {vcc gnd}

# rows from the axis outwards
set order {row1 rowrf row6 row2 row3 row4 row7 row5 row8 row9 row10}

# one half's rows, measured (base 0, row ends kept) or drawn at their stacked bases
proc rows {half} {
    global order mode row cursor base rowbase rowend
    nets $half
    set k 0
    foreach name $order {
        set row $half,[incr k]
        set cursor 0
        set base [expr {$mode eq "draw" ? $rowbase($row) : 0}]
        $name $half
        if {$mode eq "measure"} { set rowend($row) $cursor }
    }
}

proc net_group {net} {
    if {$net in $::tx_nets} { return 0 }
    if {$net in $::rx_nets} { return 2 }
    return 1
}

proc by_group {a b} {
    return [expr {[net_group $a] - [net_group $b]}]
}

proc unique {items} {
    set seen {}
    foreach item $items { if {$item ni $seen} { lappend seen $item } }
    return $seen
}

# measure every row, then stack rows and channels away from the axis
set nrows [llength $order]
foreach half {top bot} {
    for {set k 1} {$k <= $nrows} {incr k} {
        set rowlo($half,$k) 0.0
        set rowhi($half,$k) 0.0
        set stubs($half,$k,up) {}
        set stubs($half,$k,down) {}
    }
    rows $half
}
foreach half {top bot} {
    set y 0.6
    for {set k 1} {$k <= $nrows + 1} {incr k} {
        set parts {}
        if {$k > 1} { lappend parts [expr {$k - 1}] up }
        if {$k <= $nrows} { lappend parts $k down }
        foreach {r side} $parts {
            set group ""
            foreach net [lsort -command by_group [unique $stubs($half,$r,$side)]] {
                if {![info exists trackw($net)]} { set trackw($net) 0.5 }
                set g [net_group $net]
                if {$group ne "" && $g ne $group} { set y [expr {$y + 2.0}] }
                set group $g
                set trackmid($half,$r,$side,$net) [expr {$y + $trackw($net) / 2.0}]
                set y [expr {$y + $trackw($net) + ($net in $::trunk_order ? 1.2 : 0.45)}]
            }
        }
        set y [expr {$y + 0.6}]
        if {$k <= $nrows} {
            set rowbase($half,$k) [expr {$y - $rowlo($half,$k)}]
            set y [expr {$rowbase($half,$k) + $rowhi($half,$k) + 0.6}]
        }
    }
    set edge($half) [expr {$y + 2.0}]
}

# draw
set mode draw
foreach half {top bot} {
    set sy [expr {$half eq "top" ? 1 : -1}]
    rows $half
}

# tracks, then trunks for nets that leave their channel
set sy 1
set base 0
foreach key [array names trackx] {
    lassign [split $key ,] half r side net
    lappend tracks($net) $key
}
set trunk_nets {}
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] > 1 || $net in $ports} { lappend trunk_nets $net }
}
set xmax 0
foreach key [array names rowend] { set xmax [expr {max($xmax, $rowend($key))}] }
set x -2.0
# an antenna net and its dummy twin run side by side; 5 um to the next pair keeps their couplings alike
proc twin {net} {
    foreach {a b} {la ld c3 c4 e5 e6 e3 e4 c1 c2 e1 e2 x1 x2} {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    if {[regexp {^(.*)([tb])$} $net -> stem side]} { return $stem[expr {$side eq "t" ? "b" : "t"}] }
    return ""
}

set previous ""
foreach net $trunk_order {
    if {$net ni $trunk_nets} continue
    if {$previous ne ""} {
        set x [expr {$x - ([twin $net] eq $previous ? 1.2 : 5.0)}]
    }
    if {$net eq [lindex $tx_nets 0]} { set x [expr {$x - 8.0}] }
    set w [expr {[info exists trunkw($net)] ? $trunkw($net) : $trackw($net)}]
    set trunk($net) [list [expr {$x - $w}] $x]
    set x [expr {$x - $w}]
    set previous $net
}
set x [expr {$x - 1.2}]
set left [expr {$x + 0.2}]
set x [expr {$xmax + 2.0}]
set dc_nets [lmap n $trunk_nets {expr {$n in $trunk_order || $n in $trunk_last ? [continue] : $n}}]
set dc_nets [concat [lmap n $dc_nets {expr {$n in $ports ? [continue] : $n}}] \
    [lmap n $dc_nets {expr {$n in $ports ? $n : [continue]}}] $trunk_last]
foreach net $dc_nets {
    if {$net ni $trunk_nets} continue
    set w [expr {[info exists trunkw($net)] ? $trunkw($net) : $trackw($net)}]
    set trunk($net) [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + 0.6}]
}
set right [expr {$x - 0.6}]
set ordered [concat $trunk_order $dc_nets]

foreach net [array names tracks] {
    set ylo 1e9
    set yhi -1e9
    foreach key $tracks($net) {
        lassign [split $key ,] half r side
        set s [expr {$half eq "top" ? 1 : -1}]
        set ym [expr {$s * $trackmid($key)}]
        set h [expr {$trackw($net) / 2.0}]
        lassign $trackx($key) x1 x2
        if {[info exists trunk($net)]} {
            lassign $trunk($net) t1 t2
            set x1 [expr {min($x1, $t1)}]
            set x2 [expr {max($x2, $t2)}]
            rect via3 $t1 [expr {$ym - $h}] $t2 [expr {$ym + $h}]
        }
        rect metal3 $x1 [expr {$ym - $h}] $x2 [expr {$ym + $h}]
        set ylo [expr {min($ylo, $ym - $h)}]
        set yhi [expr {max($yhi, $ym + $h)}]
    }
    if {![info exists trunk($net)]} continue
    set span($net) [list $ylo $yhi]
}

# Pins sit in row bands, where the trunk areas carry no metal3, 3 um apart. A pair's pins are mirror
# images, so that the antenna net and its dummy twin pass the same neighbours on their way to the edge.
foreach half {top bot} {
    for {set k 1} {$k <= $nrows} {incr k} {
        set band($half,$k) [list [expr {$rowbase($half,$k) + $rowlo($half,$k) + 0.6}] \
            [expr {$rowbase($half,$k) + $rowhi($half,$k) - 0.6}]]
        foreach side {left right} { set used($side,$half,$k) 0 }
    }
}

proc pin_width {net} {
    lassign $::trunk($net) t1 t2
    return [expr {max(0.6, $t2 - $t1)}]
}

# nearest band with room in the given halves; returns half and row
proc pin_band {side halves centre width} {
    global nrows band used
    set best ""
    foreach half $halves {
        set s [expr {$half eq "top" ? 1 : -1}]
        for {set k 1} {$k <= $nrows} {incr k} {
            lassign $band($half,$k) a b
            if {$a + $used($side,$half,$k) + $width > $b} continue
            if {[llength $halves] == 1} {
                lassign $band(bot,$k) c d
                if {$c + $used($side,bot,$k) + $width > $d} continue
            }
            set d [expr {abs($s * ($a + $b) / 2.0 - $centre)}]
            if {$best eq "" || $d < $bestd} { set best [list $half $k]; set bestd $d }
        }
    }
    return $best
}

# lower edge of a pin taken from the axis side of its band
proc pin_take {side half k width} {
    global band used
    lassign $band($half,$k) a b
    set u $used($side,$half,$k)
    set used($side,$half,$k) [expr {$u + $width + 3.0}]
    return [expr {$half eq "top" ? $a + $u : -($a + $u + $width)}]
}

set placed {}
foreach net $ordered {
    if {$net ni $ports || $net in {vcc gnd} || $net in $placed || ![info exists trunk($net)]} continue
    set side [expr {$net in $trunk_order ? "left" : "right"}]
    set other [twin $net]
    lassign $span($net) ylo yhi
    if {$other in $ports && [info exists trunk($other)]} {
        set width [expr {max([pin_width $net], [pin_width $other])}]
        lassign [pin_band $side top [expr {abs($ylo + $yhi) / 2.0}] $width] half k
        set top [expr {$net in {la c3 e5 e3 c1 e1 x1} || [string index $net end] eq "t" ? $net : $other}]
        set pin($top) [pin_take $side top $k $width]
        set pin([twin $top]) [pin_take $side bot $k $width]
        lappend placed $net $other
    } else {
        set width [pin_width $net]
        lassign [pin_band $side {top bot} [expr {($ylo + $yhi) / 2.0}] $width] half k
        set pin($net) [pin_take $side $half $k $width]
        lappend placed $net
    }
}

foreach net $ordered {
    if {![info exists trunk($net)]} continue
    lassign $trunk($net) t1 t2
    lassign $span($net) ylo yhi
    if {$net eq "vcc"} {
        set yhi $edge(top)
        rect metal4 $t1 $ylo $t2 $yhi
        box [f $t1]um [f [expr {$yhi - 2.0}]]um [f $t2]um [f $yhi]um
        label $net FreeSans 0.5 0 0 0 c metal4
        port make
        continue
    }
    if {$net eq "gnd"} {
        rect metal4 $t1 $ylo $t2 $yhi
        set ym [expr {($ylo + $yhi) / 2.0}]
        box [f [expr {$t2 - 1.0}]]um [f $ym]um [f $t2]um [f [expr {$ym + 2.0}]]um
        label $net FreeSans 0.5 0 0 0 c metal4
        port make
        continue
    }
    if {[info exists pin($net)]} {
        set pw [pin_width $net]
        set side [expr {$net in $trunk_order ? "left" : "right"}]
        set yp $pin($net)
        if {$side eq "left"} {
            rect metal3 $left $yp $t2 [expr {$yp + $pw}]
            box [f $left]um [f $yp]um [f [expr {$left + 1.0}]]um [f [expr {$yp + $pw}]]um
        } else {
            rect metal3 $t1 $yp $right [expr {$yp + $pw}]
            box [f [expr {$right - 1.0}]]um [f $yp]um [f $right]um [f [expr {$yp + $pw}]]um
        }
        label $net FreeSans 0.3 0 0 0 c metal3
        port make
        rect via3 $t1 $yp $t2 [expr {$yp + $pw}]
        set ylo [expr {min($ylo, $yp)}]
        set yhi [expr {max($yhi, $yp + $pw)}]
    }
    rect metal4 $t1 $ylo $t2 $yhi
}
foreach net $ports {
    if {![info exists trunk($net)]} { puts stderr "port $net has no wiring" }
}

cd $out
save qc_core
gds write qc_core.gds
quit -noprompt
