# CATSY MIXER CORE
# Draws catsy_core from the kit's device generators with explicit wires, and writes
# build/layout/catsy_core.gds and the .mag files. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/catsy_core.tcl

# DEVICE SIZES, NAMED AFTER THE SCHEMATIC INSTANCES
# w and l in um; a MOS w is its total width over nf fingers, as in the schematic.
# LO coupling and low-pass (catsy_core): XCLIP..XCLQN, XRIP..XRQN, bias XRBIP..XRBQN,
# settle switches XSLIP..XSLQN
set CORE_XCLIP  {w 20 l 20}
set CORE_XRIP   {w 1 l 12}
set CORE_XRBIP  {w 0.69 l 10}
set CORE_XSLIP  {w 3 l 0.15 nf 1}
# Gilbert cell (catsy_gilbert): XCIP XCIN, XRGP XRGN, XM1 XM2, XRD, XM5 XM6, XM7 to XM10
set GC_XCIP     {w 11 l 11}
set GC_XRGP     {w 0.69 l 10}
set GC_XM1      {w 40 l 0.15 nf 8}
set GC_XRD      {w 2 l 2}
set GC_XM5      {w 200 l 0.5 nf 40}
set GC_XM7      {w 20 l 0.15 nf 4}
# PNR load (catsy_pnr): XM1 XM2, XC1 XC2, XR1 XR2, XRCT
set PNR_XM1     {w 40 l 0.15 nf 10}
set PNR_XC1     {w 17 l 17}
set PNR_XR1     {w 0.69 l 16}
set PNR_XRCT    {w 3 l 18.67}
# Cap array (catsy_caparray): XCF1 XCF2, unit XC0P (every bit cap and the dummies),
# switches XS0 XS1 XS2, pull-downs XD*, pull-ups XU*
set ARR_XCF1    {w 17.7 l 17.7}
set ARR_XC0P    {w 5.6 l 5.6}
set ARR_XS0     {w 10 l 0.15 nf 2}
set ARR_XS1     {w 20 l 0.15 nf 4}
set ARR_XS2     {w 40 l 0.15 nf 8}
set ARR_XD0A    {w 0.42 l 0.15 nf 1}
set ARR_XU0A    {w 0.42 l 0.15 nf 1}

# DRAWING PROCS
# Coordinates are in um, snapped to the 5 nm grid.
proc sn {v} { expr {round($v * 200) / 200.0} }
proc um {v} { format %.3fum [sn $v] }
proc p {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
# a via stack from metal a to metal b (1..5) with each metal grown by g around it
proc vs {a b x0 y0 x1 y1 {g 0.1}} {
    set metals {0 m1 m2 m3 m4 m5}
    for {set k $a} {$k <= $b} {incr k} {
        set e [expr {($k == $a || $k == $b) ? $g : max($g, 0.1)}]
        p [lindex $metals $k] [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    }
    for {set k $a} {$k < $b} {incr k} { p via$k $x0 $y0 $x1 $y1 }
}
# li to m1 on a guard ring or pad: one mcon with its m1 enclosure
proc mc {x y} {
    p m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    p mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc ibox {name} { select cell $name; lmap v [box values] {expr {$v * 0.005}} }
# Magic places no copy of a cell exactly on another, so each new device starts in a place of its own.
proc gen {kind name pars} {
    global GENS
    set y [expr {[incr GENS] * 40}]
    box -2000um [um $y] -2000um [um $y]
    set d [sky130::${kind}_defaults]
    foreach {k v} $pars { dict set d $k $v }
    magic::gencell sky130::$kind $name {*}$d
    ibox $name
}
proc put {name x y} { select cell $name; move to [um $x] [um $y]; ibox $name }
proc flip {name x y} { select cell $name; sideways; put $name $x $y }
proc wid {b} { expr {[lindex $b 2] - [lindex $b 0]} }
proc hgt {b} { expr {[lindex $b 3] - [lindex $b 1]} }

# The strips of a generated MOS lie evenly between a margin inside each side of its box.
# The margin is measured once for each kind, width and length, from two and three fingers.
proc margin {kind fw l} {
    global MARGIN
    set key $kind/$fw/$l
    if {![info exists MARGIN($key)]} {
        set a [gen $kind margin_a [list w $fw l $l nf 2]]
        set b [gen $kind margin_b [list w $fw l $l nf 3]]
        set MARGIN($key) [sn [expr {[wid $a] / 2.0 - ([wid $b] - [wid $a])}]]
        foreach n {margin_a margin_b} { select cell $n; delete }
    }
    return $MARGIN($key)
}

# One MOS piece: nf fingers of width fw, box lower left at x y. Returns a dict of its box,
# centre, strip centres (strip 0 on the left), gate centres and the rows of its gate pads.
proc mos {kind name fw l nf x y {extra {}}} {
    set m [margin $kind $fw $l]
    gen $kind $name [concat [list w $fw l $l nf $nf] $extra]
    set b [put $name $x $y]
    set pt [expr {([wid $b] - 2 * $m) / $nf}]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set strips {}
    for {set s 0} {$s <= $nf} {incr s} { lappend strips [sn [expr {[lindex $b 0] + $m + $s * $pt}]] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [sn [expr {[lindex $b 0] + $m + ($i + 0.5) * $pt}]] }
    dict create box $b cx $cx cy $cy strips $strips gates $gates pitch $pt fw $fw \
        top [list [expr {[lindex $b 3] - 0.89}] [expr {[lindex $b 3] - 0.66}]] \
        bot [list [expr {[lindex $b 1] + 0.66}] [expr {[lindex $b 1] + 0.89}]]
}
# m1 bars over the top and bottom gate pads, and a link down the left side inside the ring
proc gatebars {d {link 1}} {
    set b [dict get $d box]
    set xl [expr {[lindex $b 0] + 0.18}]
    set xr [expr {[lindex [dict get $d gates] end] + 0.25}]
    lassign [dict get $d top] t0 t1
    lassign [dict get $d bot] b0 b1
    p m1 $xl $t0 $xr $t1
    p m1 $xl $b0 $xr $b1
    if {$link} { p m1 $xl $b0 [expr {$xl + 0.32}] $t1 }
}
# via1 from every strip in a list of strip indices to an m2 track [y0 y1]
proc tap {d idx y0 y1} {
    set xs [dict get $d strips]
    foreach s $idx {
        set x [lindex $xs $s]
        p m1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
        p via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    }
}
proc evens {d} { set r {}; for {set s 0} {$s < [llength [dict get $d strips]]} {incr s 2} { lappend r $s }; return $r }
proc odds {d} { set r {}; for {set s 1} {$s < [llength [dict get $d strips]]} {incr s 2} { lappend r $s }; return $r }
# m2 track k of n over a MOS row, top first, inside its strips with 0.2 um between tracks
proc track {d k n} {
    set s [expr {[dict get $d fw] / 2.0 - 0.1}]
    set h [expr {(2 * $s - ($n - 1) * 0.2) / $n}]
    set y1 [expr {[dict get $d cy] + $s - $k * ($h + 0.2)}]
    list [sn [expr {$y1 - $h}]] [sn $y1]
}
proc size {pars key} { dict get $pars $key }

# GILBERT CELL
# One cell, drawn once and placed four times. Rows from the bottom: input caps and
# resistors, the two tail rows (2x2 common centroid), the gate lines, the Gm pair
# (ABBA halves) and the quad (eight halves, 7 8 9 10 10 9 8 7). Its pins, in its own um:
# LO risers (m1) and output risers (m3) at the top edge, the f/4 stubs (m4) at the
# bottom edge, and VGM (m2), NB (m1) and VSS (m2 and m4) running edge to edge.
proc draw_gc {} {
    global GC_XCIP GC_XRGP GC_XM1 GC_XRD GC_XM5 GC_XM7 GC
    load catsy_core_gc
    set nfet sky130_fd_pr__nfet_01v8
    # QUAD, GM AND TAIL PIECES
    set qnf [expr {[size $GC_XM7 nf] / 2}]
    set qfw [expr {double([size $GC_XM7 w]) / [size $GC_XM7 nf]}]
    set gnf [expr {[size $GC_XM1 nf] / 2}]
    set gfw [expr {double([size $GC_XM1 w]) / [size $GC_XM1 nf]}]
    set tnf [expr {[size $GC_XM5 nf] / 2}]
    set tfw [expr {double([size $GC_XM5 w]) / [size $GC_XM5 nf]}]
    set bq [gen $nfet sizeq [list w $qfw l [size $GC_XM7 l] nf $qnf]]
    set bg [gen $nfet sizeg [list w $gfw l [size $GC_XM1 l] nf $gnf]]
    set bt [gen $nfet sizet [list w $tfw l [size $GC_XM5 l] nf $tnf]]
    set bm [gen sky130_fd_pr__cap_mim_m3_1 xcip [list w [size $GC_XCIP w] l [size $GC_XCIP l]]]
    gen sky130_fd_pr__cap_mim_m3_1 xcin [list w [size $GC_XCIP w] l [size $GC_XCIP l]]
    set br [gen sky130_fd_pr__res_high_po_0p69 xrgp $GC_XRGP]
    gen sky130_fd_pr__res_high_po_0p69 xrgn $GC_XRGP
    set bd [gen sky130_fd_pr__res_generic_po xrd $GC_XRD]
    foreach n {sizeq sizeg sizet} { select cell $n; delete }
    set wq [wid $bq]; set hq [hgt $bq]
    set wg [wid $bg]; set hg [hgt $bg]
    set wt [wid $bt]; set ht [hgt $bt]
    set wm [wid $bm]; set hm [hgt $bm]
    set wr [wid $br]; set hr [hgt $br]
    set wd [wid $bd]; set hd [hgt $bd]

    # PLAN
    set sc 2.5
    set inrow [expr {2 * ($wm + 0.8 + $wr) + $wd + 2 * 4.5 + 1.2}]
    set wi [expr {max(8 * $wq, 4 * $wg, 2 * $wt, $inrow)}]
    set W [sn [expr {$wi + 2 * $sc}]]
    set xc [expr {$W / 2.0}]
    set yin 2.2
    set hin [expr {max($hm, $hr, $hd)}]
    set yt2 [sn [expr {$yin + $hin + 1.0}]]
    set yt1 [sn [expr {$yt2 + $ht}]]
    set ych [sn [expr {$yt1 + $ht}]]
    set yg [sn [expr {$ych + 2.8}]]
    set yq [sn [expr {$yg + $hg}]]
    set H [sn [expr {$yq + $hq + 0.3}]]
    set gpl [list [expr {$ych + 1.7}] [expr {$ych + 2.3}]]
    set gnl [list [expr {$ych + 0.5}] [expr {$ych + 1.1}]]

    # QUAD
    set xq0 [sn [expr {$xc - 4 * $wq}]]
    set order {7 8 9 10 10 9 8 7}
    set risers {}
    for {set k 0} {$k < 8} {incr k} {
        set dev [lindex $order $k]
        set d [mos $nfet xm${dev}[expr {$k < 4 ? "a" : "b"}] $qfw [size $GC_XM7 l] $qnf [expr {$xq0 + $k * $wq}] $yq]
        if {$k == 0} { set q0 $d }
        gatebars $d
        set xl [expr {[lindex [dict get $d box] 0] + 0.18}]
        p m1 $xl [lindex [dict get $d top] 0] [expr {$xl + 0.32}] $H
        lappend risers [list [expr {$dev == 7 || $dev == 10 ? "LOP" : "LON"}] $xl [expr {$xl + 0.32}]]
        tap $d [odds $d] {*}[track $d [expr {$dev == 7 || $dev == 9 ? 0 : 1}] 4]
        tap $d [evens $d] {*}[track $d [expr {$dev == 7 || $dev == 8 ? 2 : 3}] 4]
    }
    set xq1 [expr {$xq0 + 8 * $wq}]
    lassign [track $q0 0 4] op0 op1
    lassign [track $q0 1 4] on0 on1
    lassign [track $q0 2 4] dp0 dp1
    lassign [track $q0 3 4] dn0 dn1
    p m2 [expr {$xq0 - 7.4}] $op0 [expr {$xq1 - 0.3}] $op1
    p m2 [expr {$xq0 + 0.3}] $on0 [expr {$xq1 + 7.4}] $on1
    p m2 [expr {$xq0 + 0.3}] $dp0 [expr {$xq1 - 0.3}] $dp1
    p m2 [expr {$xq0 + 0.3}] $dn0 [expr {$xq1 - 0.3}] $dn1
    # output risers, OUTP on the left and OUTN on the right
    p m3 [expr {$xq0 - 7.4}] $op0 [expr {$xq0 - 0.4}] $H
    p via2 [expr {$xq0 - 7.2}] [expr {$op0 + 0.1}] [expr {$xq0 - 0.6}] [expr {$op1 - 0.1}]
    p m3 [expr {$xq1 + 0.4}] $on0 [expr {$xq1 + 7.4}] $H
    p via2 [expr {$xq1 + 0.6}] [expr {$on0 + 0.1}] [expr {$xq1 + 7.2}] [expr {$on1 - 0.1}]

    # GM PAIR
    set xg0 [sn [expr {$xc - 2 * $wg}]]
    set order {1 2 2 1}
    for {set k 0} {$k < 4} {incr k} {
        set dev [lindex $order $k]
        set d [mos $nfet xm${dev}[expr {$k < 2 ? "a" : "b"}] $gfw [size $GC_XM1 l] $gnf [expr {$xg0 + $k * $wg}] $yg]
        if {$k == 0} { set g0 $d }
        gatebars $d
        set xl [expr {[lindex [dict get $d box] 0] + 0.18}]
        set line [expr {$dev == 1 ? $gpl : $gnl}]
        p m1 $xl [lindex $line 0] [expr {$xl + 0.32}] [lindex [dict get $d bot] 1]
        p via1 [expr {$xl + 0.03}] [expr {[lindex $line 0] + 0.1}] [expr {$xl + 0.29}] [expr {[lindex $line 1] - 0.1}]
        tap $d [odds $d] {*}[track $d [expr {$dev == 1 ? 0 : 1}] 4]
        tap $d [evens $d] {*}[track $d [expr {$dev == 1 ? 2 : 3}] 4]
    }
    set xg1 [expr {$xg0 + 4 * $wg}]
    foreach k {0 1 2 3} {
        lassign [track $g0 $k 4] y0 y1
        p m2 [expr {$xg0 - 0.5}] $y0 [expr {$xg1 + 0.5}] $y1
        set gt($k) [list $y0 $y1]
    }
    p m2 0.6 [lindex $gpl 0] [expr {$xg0 + 3 * $wg + 0.8}] [lindex $gpl 1]
    p m2 [expr {$xg0 + $wg - 0.3}] [lindex $gnl 0] [expr {$W - 0.6}] [lindex $gnl 1]
    # DP and DN from the quad sources down to the Gm drains
    foreach {x0 qt gk} [list [expr {$xc - 3.0}] [list $dp0 $dp1] 0 [expr {$xc + 2.0}] [list $dn0 $dn1] 1] {
        lassign $qt y0 y1
        lassign $gt($gk) z0 z1
        p m3 $x0 $z0 [expr {$x0 + 1.0}] $y1
        p via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.9}] [expr {$y1 - 0.1}]
        p via2 [expr {$x0 + 0.1}] [expr {$z0 + 0.1}] [expr {$x0 + 0.9}] [expr {$z1 - 0.1}]
    }

    # TAILS, 2x2: M5a M6a over M6b M5b
    set xt0 [sn [expr {$xc - $wt}]]
    set tl [size $GC_XM5 l]
    set t(5a) [mos $nfet xm5a $tfw $tl $tnf $xt0 $yt1]
    set t(6a) [mos $nfet xm6a $tfw $tl $tnf [expr {$xt0 + $wt}] $yt1]
    set t(6b) [mos $nfet xm6b $tfw $tl $tnf $xt0 $yt2]
    set t(5b) [mos $nfet xm5b $tfw $tl $tnf [expr {$xt0 + $wt}] $yt2]
    foreach n {5a 6a 6b 5b} {
        set d $t($n)
        set b [dict get $d box]
        lassign [track $d 0 2] y0 y1
        p m2 [expr {[lindex $b 0] + 0.6}] $y0 [expr {[lindex $b 2] - 0.6}] $y1
        tap $d [odds $d] $y0 $y1
        set td($n) [list $y0 $y1]
        lassign [track $d 1 2] y0 y1
        tap $d [evens $d] $y0 $y1
        set tv([string index $n 1]) [list $y0 $y1]
    }
    # NB: the bottom gate bars of the upper row and the top bars of the lower row, edge to edge
    p m1 0 [expr {$yt1 - 0.89}] $W [expr {$yt1 + 0.89}]
    # VSS tracks edge to edge, the outer rings tied to them, and the m4 strap over both rows
    set xt1 [expr {$xt0 + 2 * $wt}]
    foreach r {a b} {
        lassign $tv($r) y0 y1
        p m2 0 $y0 $W $y1
        foreach x [list [expr {$xt0 + 0.265}] [expr {$xt1 - 0.265}]] {
            p m1 [expr {$x - 0.18}] [expr {$y0 + 0.1}] [expr {$x + 0.18}] [expr {$y1 - 0.1}]
            p mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y0 + 0.47}]
            p via1 [expr {$x - 0.13}] [expr {$y0 + 0.7}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
        }
        foreach dx {-15 -12 -9 -1 1 9 12 15} {
            set x [expr {$xc + $dx}]
            if {$x < $xt0 + 1 || $x > $xt1 - 1} continue
            vs 2 4 [expr {$x - 0.4}] [expr {$y0 + 0.2}] [expr {$x + 0.4}] [expr {$y1 - 0.2}]
        }
    }
    p m4 0 [expr {$yt2 + 0.3}] $W [expr {$yt1 + $ht - 0.3}]
    # SP and SN from the Gm sources to the tails and the degeneration resistor
    lassign $gt(2) sp0 sp1
    lassign $gt(3) sn0 sn1

    # INPUT ROW: MIM, gate resistor, degeneration resistor, gate resistor, MIM
    set bmp [put xcip 0.6 $yin]
    set bmn [flip xcin [expr {$W - 0.6 - $wm}] $yin]
    set xr [sn [expr {0.6 + $wm + 0.8}]]
    set brp [put xrgp $xr $yin]
    set brn [put xrgn [expr {$W - $xr - $wr}] $yin]
    set bdd [put xrd [sn [expr {$xc - $wd / 2.0}]] [sn [expr {$yin + ($hin - $hd) / 2.0}]]]
    set ydc [expr {([lindex $bdd 1] + [lindex $bdd 3]) / 2.0}]
    set dl [expr {[size $GC_XRD l] / 2.0}]
    set dtop [list [expr {$ydc + $dl + 0.4}] [expr {$ydc + $dl + 1.4}]]
    set dbot [list [expr {$ydc - $dl - 1.4}] [expr {$ydc - $dl - 0.4}]]
    foreach {x0 gy ty jog} [list \
            [expr {$xc - 6.5}] $gt(2) $td(5a) {} \
            [expr {$xc + 5.5}] $gt(3) $td(6a) {} \
            [expr {$xc + 3.5}] $gt(2) $td(5b) $dtop \
            [expr {$xc - 4.5}] $gt(3) $td(6b) $dbot] {
        lassign $gy y0 y1
        lassign $ty z0 z1
        set bot [expr {$jog eq "" ? $z0 : [lindex $jog 0]}]
        p m3 $x0 $bot [expr {$x0 + 1.0}] $y1
        p via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.9}] [expr {$y1 - 0.1}]
        p via2 [expr {$x0 + 0.1}] [expr {$z0 + 0.2}] [expr {$x0 + 0.9}] [expr {$z1 - 0.2}]
        if {$jog ne ""} {
            lassign $jog j0 j1
            p m3 [expr {min($x0, $xc - 0.5)}] $j0 [expr {max($x0 + 1.0, $xc + 0.5)}] $j1
            vs 1 3 [expr {$xc - 0.3}] [expr {$j0 + 0.2}] [expr {$xc + 0.3}] [expr {$j1 - 0.2}] 0.1
        }
    }
    # GP and GN down the side channels to the MIM bottom plates and the gate resistors
    set rl [expr {[size $GC_XRGP l] / 2.0}]
    set ryc [expr {$yin + $hr / 2.0}]
    set rtop [list [expr {$ryc + $rl + 0.5}] [expr {$ryc + $rl + 1.3}]]
    set rbot [list [expr {$ryc - $rl - 1.3}] [expr {$ryc - $rl - 0.5}]]
    foreach {x0 line rb} [list 0.6 $gpl $brp [expr {$W - 1.8}] $gnl $brn] {
        lassign $line y0 y1
        p m3 $x0 [expr {$yin + $hm - 0.1}] [expr {$x0 + 1.2}] $y1
        p via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.1}] [expr {$x0 + 1.0}] [expr {$y1 - 0.1}]
        set rx [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}]
        lassign $rtop r0 r1
        p m2 [expr {min($x0, $rx - 0.3)}] $r0 [expr {max($x0 + 1.2, $rx + 0.3)}] $r1
        p via1 [expr {$rx - 0.13}] [expr {$r0 + 0.1}] [expr {$rx + 0.13}] [expr {$r1 - 0.1}]
        p via2 [expr {$x0 + 0.2}] [expr {$r0 + 0.1}] [expr {$x0 + 1.0}] [expr {$r1 - 0.1}]
        # VGM end of the resistor
        lassign $rbot r0 r1
        p m1 [expr {$rx - 0.2}] 0.4 [expr {$rx + 0.2}] $r1
        p via1 [expr {$rx - 0.13}] 0.5 [expr {$rx + 0.13}] 1.1
    }
    p m2 0 0.4 $W 1.2
    # f/4 stubs from the MIM top plates down to the cell's bottom edge
    set sp [list [expr {[lindex $bmp 0] + 2.0}] [expr {[lindex $bmp 0] + 6.0}]]
    set snn [list [expr {[lindex $bmn 2] - 6.0}] [expr {[lindex $bmn 2] - 2.0}]]
    p m4 [lindex $sp 0] 0 [lindex $sp 1] [expr {$yin + 1.5}]
    p m4 [lindex $snn 0] 0 [lindex $snn 1] [expr {$yin + 1.5}]

    set GC [dict create W $W H $H risers $risers \
        outp [list [expr {$xq0 - 7.4}] [expr {$xq0 - 0.4}]] outn [list [expr {$xq1 + 0.4}] [expr {$xq1 + 7.4}]] \
        outy [list [expr {($op0 + $op1) / 2.0}] [expr {($on0 + $on1) / 2.0}]] \
        inp $sp inn $snn vgm {0.4 1.2} nb [list [expr {$yt1 - 0.89}] [expr {$yt1 + 0.89}]] \
        vss [list [expr {$yt2 + 0.3}] [expr {$yt1 + $ht - 0.3}]]]
}

# PNR LOAD
# Coupling caps side by side at the bottom (XC1 under the left half, XC2 mirrored), the
# gate lines above them, then the PMOS pair as ABBA halves between its gate resistors, and
# the centre-tap resistor at the right. A VDD plate on m4 and m5 covers the upper band.
# Pins: TN (under XC1) and TP (under XC2) as m3 stubs at the bottom edge, VBP (m2) and CT
# (m3) at the top edge, the VDD plate.
proc draw_pnr {} {
    global PNR_XM1 PNR_XC1 PNR_XR1 PNR_XRCT PNR
    load catsy_core_pnr
    set pfet sky130_fd_pr__pfet_01v8
    set pnf [expr {[size $PNR_XM1 nf] / 2}]
    set pfw [expr {double([size $PNR_XM1 w]) / [size $PNR_XM1 nf]}]
    set bp [gen $pfet sizep [list w $pfw l [size $PNR_XM1 l] nf $pnf]]
    select cell sizep; delete
    set bc [gen sky130_fd_pr__cap_mim_m3_1 xc1 [list w [size $PNR_XC1 w] l [size $PNR_XC1 l]]]
    gen sky130_fd_pr__cap_mim_m3_1 xc2 [list w [size $PNR_XC1 w] l [size $PNR_XC1 l]]
    set br [gen sky130_fd_pr__res_high_po_0p69 xr1 [concat $PNR_XR1 {n_guard 1}]]
    gen sky130_fd_pr__res_high_po_0p69 xr2 [concat $PNR_XR1 {n_guard 1}]
    set bx [gen sky130_fd_pr__res_generic_po xrct $PNR_XRCT]
    set wp [wid $bp]; set hp [hgt $bp]
    set wc [wid $bc]; set hc [hgt $bc]
    set wr [wid $br]; set hr [hgt $br]
    set wx [wid $bx]; set hx [hgt $bx]

    # PLAN
    set yc 1.0
    set xc [sn [expr {max(1.0 + $wc, 2 * $wp + 1.9 + $wr)}]]
    set bc1 [put xc1 [expr {$xc - 0.5 - $wc}] $yc]
    set bc2 [flip xc2 [expr {$xc + 0.5}] $yc]
    set ych [sn [expr {$yc + $hc + 1.2}]]
    set gnl [list [expr {$ych + 0.2}] [expr {$ych + 0.8}]]
    set gpl [list [expr {$ych + 1.4}] [expr {$ych + 2.0}]]
    set yp [sn [expr {$ych + 2.6}]]
    set xp0 [sn [expr {$xc - 2 * $wp}]]
    set brl [put xr1 [expr {$xp0 - 1.4 - $wr}] $yp]
    set brr [put xr2 [expr {$xp0 + 4 * $wp + 1.4}] $yp]
    set bxx [put xrct [expr {[lindex $brr 2] + 1.0}] $yp]
    set W [sn [expr {max($xc + 1.0 + $wc, [lindex $bxx 2] + 0.5)}]]
    set yv [sn [expr {$yp + max($hr, $hx, $hp) + 0.8}]]
    set H [sn [expr {$yv + 1.4}]]

    # PMOS PAIR: M1a M2a M2b M1b
    set order {1 2 2 1}
    for {set k 0} {$k < 4} {incr k} {
        set dev [lindex $order $k]
        set d [mos $pfet xm${dev}[expr {$k < 2 ? "a" : "b"}] $pfw [size $PNR_XM1 l] $pnf [expr {$xp0 + $k * $wp}] $yp]
        if {$k == 0} { set p0 $d }
        set pd($k) $d
        gatebars $d
        set xl [expr {[lindex [dict get $d box] 0] + 0.18}]
        set line [expr {$dev == 1 ? $gpl : $gnl}]
        p m1 $xl [lindex $line 0] [expr {$xl + 0.32}] [lindex [dict get $d bot] 1]
        p via1 [expr {$xl + 0.03}] [expr {[lindex $line 0] + 0.1}] [expr {$xl + 0.29}] [expr {[lindex $line 1] - 0.1}]
        tap $d [evens $d] {*}[track $d 0 3]
        tap $d [odds $d] {*}[track $d [expr {$dev == 1 ? 2 : 1}] 3]
    }
    set xp1 [expr {$xp0 + 4 * $wp}]
    foreach k {0 1 2} {
        lassign [track $p0 $k 3] y0 y1
        p m2 [expr {$xp0 + 0.6}] $y0 [expr {$xp1 - ($k ? 0.2 : -0.1)}] $y1
        set pt($k) [list $y0 $y1]
    }
    # the wells of the pair and the gate resistors are one, tied to VDD at the right end
    lassign $pt(0) y0 y1
    set x [expr {$xp1 - 0.265}]
    p m1 [expr {$x - 0.18}] [expr {$y0 + 0.1}] [expr {$x + 0.18}] [expr {$y1 - 0.1}]
    p mcon [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y0 + 0.37}]
    p via1 [expr {$x - 0.13}] [expr {$y0 + 0.5}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
    p nwell [lindex $brl 2] $yp $xp0 [expr {$yp + $hp}]
    p nwell $xp1 $yp [lindex $brr 0] [expr {$yp + $hp}]
    # VDD: sources up to the plate
    foreach dx {-10 -8.6 0 8.6 10} {
        set x [expr {$xc + $dx}]
        if {$x < $xp0 + 1.2 || $x > $xp1 - 1.2} continue
        vs 2 4 [expr {$x - 0.4}] [expr {$y0 + 0.35}] [expr {$x + 0.4}] [expr {$y1 - 0.15}]
    }
    # drains down to the coupling caps' bottom plates: TN to XC1, TP to XC2
    set wv [expr {min(8.0, $wc - 2.0, 2 * $wp - 1.8)}]
    foreach {x0 k} [list [expr {$xc - 1.0 - $wv}] 1 [expr {$xc + 1.0}] 2] {
        lassign $pt($k) y0 y1
        p m3 $x0 [expr {$yc + $hc - 0.5}] [expr {$x0 + $wv}] $y1
        p via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.15}] [expr {$x0 + $wv - 0.2}] [expr {$y1 - 0.15}]
    }

    # GATE LINES, RESISTORS AND CAP TOP PLATES
    p m2 [expr {[lindex $bc1 0] + 2.0}] [lindex $gpl 0] [expr {$xp0 + 3 * $wp + 0.8}] [lindex $gpl 1]
    p m2 [expr {$xp0 + $wp - 0.3}] [lindex $gnl 0] [expr {[lindex $bc2 2] - 2.0}] [lindex $gnl 1]
    foreach {x line} [list [expr {[lindex $bc1 0] + 3.0}] $gpl [expr {[lindex $bc2 2] - 3.0}] $gnl] {
        lassign $line y0 y1
        vs 2 4 [expr {$x - 0.5}] [expr {$y0 + 0.1}] [expr {$x + 0.5}] [expr {$y1 - 0.1}]
        p m4 [expr {$x - 0.6}] [expr {$yc + $hc - 2.0}] [expr {$x + 0.6}] $y1
    }
    set rl [expr {[size $PNR_XR1 l] / 2.0}]
    foreach {rb line} [list $brl $gpl $brr $gnl] {
        set rx [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}]
        set ry [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
        p m1 [expr {$rx - 0.2}] [lindex $line 0] [expr {$rx + 0.2}] [expr {$ry - $rl - 0.5}]
        p via1 [expr {$rx - 0.13}] [expr {[lindex $line 0] + 0.1}] [expr {$rx + 0.13}] [expr {[lindex $line 1] - 0.1}]
        p m1 [expr {$rx - 0.2}] [expr {$ry + $rl + 0.5}] [expr {$rx + 0.2}] [expr {$yv + 0.6}]
        p via1 [expr {$rx - 0.13}] [expr {$yv + 0.1}] [expr {$rx + 0.13}] [expr {$yv + 0.5}]
    }
    p m2 [lindex $brl 0] $yv [lindex $brr 2] [expr {$yv + 0.6}]

    # CENTRE TAP: CT at the top end, VDD at the bottom end
    set xx [expr {([lindex $bxx 0] + [lindex $bxx 2]) / 2.0}]
    set xy [expr {([lindex $bxx 1] + [lindex $bxx 3]) / 2.0}]
    set xl [expr {[size $PNR_XRCT l] / 2.0}]
    set xw [expr {min([size $PNR_XRCT w] / 2.0 - 0.3, 1.0)}]
    vs 1 3 [expr {$xx - $xw}] [expr {$xy + $xl + 0.5}] [expr {$xx + $xw}] [expr {$xy + $xl + 1.5}]
    p m3 [expr {$xx - $xw - 0.1}] [expr {$xy + $xl + 0.4}] [expr {$xx + $xw + 0.1}] $H
    vs 1 4 [expr {$xx - $xw}] [expr {$xy - $xl - 1.5}] [expr {$xx + $xw}] [expr {$xy - $xl - 0.5}]

    # VDD PLATE
    p m4 0 $yp $W $H
    p m5 0 $yp $W $H
    foreach x [list [expr {$xp0 - 3}] $xc [expr {$xp1 + 3}]] {
        if {abs($x - $xx) < $xw + 1.5} continue
        p via4 [expr {$x - 0.8}] [expr {$yv - 2.4}] [expr {$x + 0.8}] [expr {$yv - 0.8}]
    }
    # tank stubs from the cap bottom plates to the bottom edge
    set PNR [dict create W $W H $H tn [list [expr {$xc - 1.0 - $wv}] [expr {$xc - 1.0}]] tp [list [expr {$xc + 1.0}] [expr {$xc + 1.0 + $wv}]] \
        vddx [list [expr {$xc - 8.6}] [expr {$xc + 8.6}]] \
        vbp [list $yv [expr {$yv + 0.6}]] vbpx [list [lindex $brl 0] [lindex $brr 2]] \
        ct [list [expr {$xx - $xw - 0.1}] [expr {$xx + $xw + 0.1}]] vdd [list $yp $H]]
    p m3 [lindex [dict get $PNR tn] 0] 0 [lindex [dict get $PNR tn] 1] [expr {$yc + 0.5}]
    p m3 [lindex [dict get $PNR tp] 0] 0 [lindex [dict get $PNR tp] 1] [expr {$yc + 0.5}]
}

# CAP ARRAY
# Fixed caps at the bottom (XCF1 left, XCF2 mirrored). Above them a 4 x 4 grid of unit MIMs
# in a ring of dummy units; the P side (left two columns) mirrors the N side. Outer columns
# are bit 2; inner columns hold bit 1 twice, bit 0 and a dummy. Each unit's bottom plate
# reaches the m4 line of its net in the gap beside it, and the lines run up to a channel
# under the switch row. Top plates go up to m5 straps that run down to the bottom edge.
# Dummies: both plates on VSS, the ring's bottom plates joined on m3.
# Pins: TP and TN m5 at the bottom edge; SW0..SW2, VDD and VSS as m2 tracks at the top.
proc draw_arr {} {
    global ARR_XCF1 ARR_XC0P ARR_XS0 ARR_XS1 ARR_XS2 ARR_XD0A ARR_XU0A ARR
    load catsy_core_arr
    set mim sky130_fd_pr__cap_mim_m3_1
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set bu [gen $mim sizeu [list w [size $ARR_XC0P w] l [size $ARR_XC0P l]]]
    set bf [gen $mim xcf1 [list w [size $ARR_XCF1 w] l [size $ARR_XCF1 l]]]
    gen $mim xcf2 [list w [size $ARR_XCF1 w] l [size $ARR_XCF1 l]]
    select cell sizeu; delete
    set wu [wid $bu]; set hu [hgt $bu]
    set wf [wid $bf]; set hf [hgt $bf]

    # GRID PLAN: columns 0 and 5 and rows 0 and 5 are the ring
    set gaps [list 1.2 1.2 3.9 1.2 1.2]
    set x 0.6
    for {set j 0} {$j < 6} {incr j} {
        set cx0($j) $x
        set x [expr {$x + $wu + ($j < 5 ? [lindex $gaps $j] : 0)}]
    }
    set W [sn [expr {max($x + 0.6, 2 * $wf + 2.2)}]]
    set yg [sn [expr {0.5 + $hf + 2.0}]]
    for {set i 0} {$i < 6} {incr i} { set ry0($i) [sn [expr {$yg + $i * ($hu + 1.8)}]] }
    set ytop [expr {$ry0(5) + $hu}]
    set ax [expr {$cx0(2) + $wu}]
    set ln(A2) [expr {$cx0(1) + $wu + 0.3}]
    set ln(A1) [expr {$ax + 0.3}]
    set ln(A0) [expr {$ax + 1.2}]
    set ln(B0) [expr {$ax + 2.1}]
    set ln(B1) [expr {$ax + 3.0}]
    set ln(B2) [expr {$cx0(3) + $wu + 0.3}]
    set slot(1,1) A2; set slot(1,2) A2; set slot(1,3) A2; set slot(1,4) A2
    set slot(2,1) A1; set slot(2,2) A0; set slot(2,3) A1; set slot(2,4) D
    set slot(3,1) B1; set slot(3,2) B0; set slot(3,3) B1; set slot(3,4) D
    set slot(4,1) B2; set slot(4,2) B2; set slot(4,3) B2; set slot(4,4) B2

    # UNITS
    set n 0
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set name xu[incr n]
            gen $mim $name [list w [size $ARR_XC0P w] l [size $ARR_XC0P l]]
            set x0 $cx0($j); set x1 [expr {$x0 + $wu}]; set y0 $ry0($i); set y1 [expr {$y0 + $hu}]
            if {$j >= 3} {
                flip $name $x0 $y0
                set sx0 [expr {$x0 + 0.02}]; set sx1 [expr {$x0 + 0.5}]
                set tx0 [expr {$x0 + 1.855}]; set tx1 [expr {$x1 - 0.395}]
            } else {
                put $name $x0 $y0
                set sx0 [expr {$x1 - 0.5}]; set sx1 [expr {$x1 - 0.02}]
                set tx0 [expr {$x0 + 0.395}]; set tx1 [expr {$x1 - 1.855}]
            }
            set ym0 [expr {$y0 + 1.5}]; set ym1 [expr {$y1 - 1.5}]
            set unit($j,$i) [list $x0 $y0 $x1 $y1 $tx0 $tx1]
            set ring [expr {$i == 0 || $i == 5 || $j == 0 || $j == 5}]
            set net [expr {$ring ? "D" : $slot($j,$i)}]
            if {$net eq "D"} {
                # top plate to the bottom plate's m4 strip
                if {$j >= 3} { p m4 $sx0 $ym0 [expr {$tx0 + 1.0}] $ym1 } else { p m4 [expr {$tx1 - 1.0}] $ym0 $sx1 $ym1 }
                continue
            }
            # top plates joined down each column on m4, with via4 in the row gaps
            if {$i < 4 && $slot($j,[expr {$i + 1}]) ne "D"} {
                set z1 [expr {$ry0([expr {$i + 1}])}]
                p m4 [expr {$tx0 + 0.3}] [expr {$y1 - 0.5}] [expr {$tx1 - 0.3}] [expr {$z1 + 0.5}]
                p via4 [expr {$tx0 + 0.5}] [expr {$y1 + 0.3}] [expr {$tx1 - 0.5}] [expr {$z1 - 0.3}]
            }
            set lx $ln($net)
            if {$net eq "A0"} {
                # bottom plate on m3 under the nearer line, up to its own line
                p m3 [expr {$x1 - 0.1}] $ym0 [expr {$lx + 0.6}] $ym1
                p via3 [expr {$lx + 0.1}] [expr {$ym0 + 0.3}] [expr {$lx + 0.5}] [expr {$ym1 - 0.3}]
            } elseif {$net eq "B0"} {
                p m3 $lx $ym0 [expr {$x0 + 0.1}] $ym1
                p via3 [expr {$lx + 0.1}] [expr {$ym0 + 0.3}] [expr {$lx + 0.5}] [expr {$ym1 - 0.3}]
            } else {
                p m4 [expr {min($sx0, $lx)}] $ym0 [expr {max($sx1, $lx + 0.6)}] $ym1
            }
        }
    }
    # ring bottom plates joined on m3, and the dummy slots to the ring
    for {set j 0} {$j < 5} {incr j} {
        foreach i {0 5} {
            lassign $unit($j,$i) x0 y0 x1 y1
            p m3 [expr {$x1 - 0.1}] [expr {$y0 + 1.0}] [expr {$cx0([expr {$j + 1}]) + 0.1}] [expr {$y1 - 1.0}]
        }
    }
    for {set i 0} {$i < 5} {incr i} {
        foreach j {0 5} {
            lassign $unit($j,$i) x0 y0 x1 y1
            p m3 [expr {$x0 + 1.0}] [expr {$y1 - 0.1}] [expr {$x1 - 1.0}] [expr {$ry0([expr {$i + 1}]) + 0.1}]
        }
    }
    foreach j {2 3} {
        lassign $unit($j,4) x0 y0 x1 y1
        p m3 [expr {$x0 + 1.5}] [expr {$y1 - 0.1}] [expr {$x1 - 1.5}] [expr {$ry0(5) + 0.1}]
    }

    # FIXED CAPS, bottom plates joined to the ring
    set xf [sn [expr {($W - 2 * $wf - 1.0) / 2.0}]]
    set bf1 [put xcf1 $xf 0.5]
    set bf2 [flip xcf2 [expr {$xf + $wf + 1.0}] 0.5]
    foreach b [list $bf1 $bf2] {
        for {set j 0} {$j < 6} {incr j} {
            set x0 [expr {max([lindex $b 0], $cx0($j)) + 1.0}]
            set x1 [expr {min([lindex $b 2], $cx0($j) + $wu) - 1.0}]
            if {$x1 - $x0 < 1.0} continue
            p m3 $x0 [expr {[lindex $b 3] - 0.1}] $x1 [expr {$ry0(0) + 0.1}]
        }
    }
    # TOP PLATES ON M5: a strap over each side's active columns, down over its fixed cap
    set tpx [list [expr {$cx0(1) + 0.6}] [expr {$cx0(2) + $wu - 2.0}]]
    set tnx [list [expr {$cx0(3) + 2.0}] [expr {$cx0(4) + $wu - 0.6}]]
    p m5 [lindex $tpx 0] 0 [lindex $tpx 1] [expr {$ry0(4) + $hu}]
    p m5 [lindex $tnx 0] 0 [lindex $tnx 1] [expr {$ry0(4) + $hu}]
    # fixed caps' top plates up into the gap under the ring, with via4 there
    foreach b [list $bf1 $bf2] xs [list $tpx $tnx] {
        set x0 [expr {[lindex $xs 0] + 0.5}]
        set x1 [expr {[lindex $xs 1] - 0.5}]
        p m4 $x0 [expr {[lindex $b 3] - 0.5}] $x1 [expr {$ry0(0) - 0.4}]
        p via4 [expr {$x0 + 0.2}] [expr {[lindex $b 3] + 0.2}] [expr {$x1 - 0.2}] [expr {$ry0(0) - 0.55}]
    }

    # LOWER CHANNEL: one m2 track per net, each line dropped onto its track
    set yc0 [sn [expr {$ytop + 1.4}]]
    set k 0
    foreach net {A2 A1 A0 B0 B1 B2} {
        set tr($net) [list [expr {$yc0 + $k * 0.9}] [expr {$yc0 + $k * 0.9 + 0.6}]]
        incr k
        lassign $tr($net) y0 y1
        set lx $ln($net)
        p m4 $lx [expr {$ry0(1) + 1.0}] [expr {$lx + 0.6}] [expr {$y1 + 0.05}]
        p m3 $lx $y0 [expr {$lx + 0.6}] $y1
        p via3 [expr {$lx + 0.1}] [expr {$y0 + 0.05}] [expr {$lx + 0.5}] [expr {$y1 - 0.05}]
        p via2 [expr {$lx + 0.15}] [expr {$y0 + 0.1}] [expr {$lx + 0.45}] [expr {$y1 - 0.1}]
        set tx($net) [list $lx [expr {$lx + 0.6}]]
    }
    set yd [sn [expr {$yc0 + 6 * 0.9 + 0.6}]]
    set yu [sn [expr {$yd + 7.6}]]
    set k 0
    foreach net {SW0 SW1 SW2 VDD VSS} {
        set up($net) [list [expr {$yu + $k * 0.9}] [expr {$yu + $k * 0.9 + 0.6}]]
        incr k
    }

    # SWITCH ROW: pull pairs of the A nets, the switches, pull pairs of the B nets
    set x 3.6
    foreach item {A2 A1 A0 S2 S1 S0 B0 B1 B2} {
        set bit [string index $item 1]
        if {[string index $item 0] eq "S"} {
            set pars [set ARR_XS$bit]
            set nf [size $pars nf]
            set x [expr {$x + 0.8}]
            set d [mos $nfet xs$bit [expr {double([size $pars w]) / $nf}] [size $pars l] $nf $x $yd]
            gatebars $d
            set xl [expr {[lindex [dict get $d box] 0] + 0.18}]
            lappend gate($bit) [list $xl [lindex [dict get $d top] 0]]
            set b [dict get $d box]
            tap $d [evens $d] {*}[track $d 0 2]
            tap $d [odds $d] {*}[track $d 1 2]
            # A on the left end, B on the right end, each down to its channel track on m3
            foreach k {0 1} net [list A$bit B$bit] xm [list [expr {[lindex $b 0] - 0.6}] [expr {[lindex $b 2] + 0.6}]] {
                lassign [track $d $k 2] y0 y1
                p m2 [expr {min($xm - 0.3, [lindex $b 0] + 0.6)}] $y0 [expr {max($xm + 0.3, [lindex $b 2] - 0.6)}] $y1
                lassign $tr($net) z0 z1
                p m3 [expr {$xm - 0.3}] $z0 [expr {$xm + 0.3}] $y1
                p via2 [expr {$xm - 0.2}] [expr {$y0 + 0.1}] [expr {$xm + 0.2}] [expr {$y1 - 0.1}]
                p via2 [expr {$xm - 0.2}] [expr {$z0 + 0.1}] [expr {$xm + 0.2}] [expr {$z1 - 0.1}]
                lappend tx($net) [expr {$xm - 0.3}] [expr {$xm + 0.3}]
            }
            set x [expr {[lindex $b 2] + 2.4}]
        } else {
            set dn [mos $nfet xd$bit[string tolower $item] [size $ARR_XD0A w] [size $ARR_XD0A l] 1 $x $yd]
            set bn [dict get $dn box]
            set upd [mos $pfet xu$bit[string tolower $item] [size $ARR_XU0A w] [size $ARR_XU0A l] 1 $x [expr {[lindex $bn 3] + 0.6}]]
            # gate: the nfet's top pad to the pfet's bottom pad, then up from the pfet's top pad
            set gx [lindex [dict get $dn gates] 0]
            p m1 [expr {$gx - 0.145}] [lindex [dict get $dn top] 0] [expr {$gx + 0.145}] [lindex [dict get $upd bot] 1]
            lappend gate($bit) [list [expr {$gx - 0.16}] [lindex [dict get $upd top] 0]]
            p m1 [expr {$gx - 0.145}] [expr {[lindex [dict get $dn bot] 0] - 0.06}] [expr {$gx + 0.145}] [lindex [dict get $dn bot] 1]
            # drains on the right strips, joined outside the boxes and dropped to the net's track
            set xr [expr {[lindex $bn 2] + 0.1}]
            foreach d [list $dn $upd] {
                set sx [lindex [dict get $d strips] 1]
                set sy [dict get $d cy]
                p m1 [expr {$sx - 0.115}] [expr {$sy - 0.15}] [expr {$xr + 0.3}] [expr {$sy + 0.15}]
            }
            lassign $tr($item) z0 z1
            p m1 $xr $z0 [expr {$xr + 0.3}] [expr {[dict get $upd cy] + 0.15}]
            p via1 [expr {$xr + 0.02}] [expr {$z0 + 0.1}] [expr {$xr + 0.28}] [expr {$z1 - 0.1}]
            lappend tx($item) $xr [expr {$xr + 0.3}]
            # sources on the left strips, tied to the rings: VSS up on m3, VDD up on m1
            set xs [expr {[lindex $bn 0] - 0.5}]
            foreach d [list $dn $upd] net {VSS VDD} {
                set sx [lindex [dict get $d strips] 0]
                set sy [dict get $d cy]
                set rx [expr {[lindex [dict get $d box] 0] + 0.265}]
                p m1 [expr {$xs - 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.115}] [expr {$sy + 0.15}]
                p mcon [expr {$rx - 0.085}] [expr {$sy - 0.085}] [expr {$rx + 0.085}] [expr {$sy + 0.085}]
                lassign $up($net) y0 y1
                if {$net eq "VSS"} {
                    vs 1 3 [expr {$xs - 0.1}] [expr {$sy - 0.14}] [expr {$xs + 0.2}] [expr {$sy + 0.14}] 0.03
                    p m3 [expr {$xs - 0.25}] [expr {$sy - 0.3}] [expr {$xs + 0.35}] $y1
                    p via2 [expr {$xs - 0.15}] [expr {$y0 + 0.1}] [expr {$xs + 0.25}] [expr {$y1 - 0.1}]
                } else {
                    p m1 [expr {$xs - 0.13}] [expr {$sy - 0.15}] [expr {$xs + 0.17}] $y1
                    p via1 [expr {$xs - 0.11}] [expr {$y0 + 0.1}] [expr {$xs + 0.15}] [expr {$y1 - 0.1}]
                }
            }
            set x [expr {[lindex $bn 2] + 1.6}]
        }
    }
    set xend $x
    foreach net {A2 A1 A0 B0 B1 B2} {
        set xs [lsort -real $tx($net)]
        lassign $tr($net) y0 y1
        p m2 [expr {[lindex $xs 0] - 0.1}] $y0 [expr {[lindex $xs end] + 0.1}] $y1
    }

    # UPPER CHANNEL: SW0 SW1 SW2, VDD, VSS
    foreach bit {0 1 2} {
        lassign $up(SW$bit) y0 y1
        foreach g $gate($bit) {
            lassign $g gx gy
            p m1 $gx $gy [expr {$gx + 0.32}] $y1
            p via1 [expr {$gx + 0.03}] [expr {$y0 + 0.1}] [expr {$gx + 0.29}] [expr {$y1 - 0.1}]
        }
    }
    set W [sn [expr {max($W, $xend)}]]
    foreach net {SW0 SW1 SW2 VDD VSS} {
        lassign $up($net) y0 y1
        p m2 0 $y0 $W $y1
    }
    # the dummy ring to VSS on m4 at both sides
    lassign $up(VSS) z0 z1
    foreach j {0 5} {
        lassign $unit($j,5) x0 y0 x1 y1 tx0 tx1
        set xm [expr {$j == 0 ? $tx0 + 1.0 : $tx1 - 1.0}]
        p m4 [expr {$xm - 0.5}] [expr {$y0 + 1.0}] [expr {$xm + 0.5}] $z1
        vs 2 4 [expr {$xm - 0.4}] [expr {$z0 + 0.1}] [expr {$xm + 0.4}] [expr {$z1 - 0.1}] 0.05
    }
    set H [sn [expr {$yu + 4 * 0.9 + 0.6 + 0.4}]]
    set ARR [dict create W $W H $H tp $tpx tn $tnx up [array get up]]
}

# PLACEMENT HELPERS
# Places a cell with its lower left at x y, mirrored left to right when m is 1, and returns
# what tx and tr need to take the cell's own x to the top cell's.
proc place {cell inst x y w m} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $inst
    if {$m} { flip $inst $x $y } else { put $inst $x $y }
    list $x $w $m
}
proc tx {pl x} {
    lassign $pl x0 w m
    expr {$m ? $x0 + $w - $x : $x0 + $x}
}
proc tr {pl span} {
    set a [tx $pl [lindex $span 0]]
    set b [tx $pl [lindex $span 1]]
    list [expr {min($a, $b)}] [expr {max($a, $b)}]
}
# SHEET RESISTANCE of a metal in ohm per square, from the extract section of the kit's tech file
proc sheet {metal} {
    global SHEET env
    if {![info exists SHEET]} {
        set f [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
        foreach line [split [read $f] "\n"] {
            if {[regexp {^\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)} $line -> k r] && ![info exists SHEET(m$k)]} {
                set SHEET(m$k) [expr {$r / 1000.0}]
            }
        }
        close $f
    }
    return $SHEET($metal)
}
# resistance of a route: segments of {metals length width}, metals in parallel
proc route {name segs} {
    global ROUTES
    set r 0.0
    foreach seg $segs {
        lassign $seg metals len w
        set g 0.0
        foreach m $metals { set g [expr {$g + 1.0 / [sheet $m]}] }
        set r [expr {$r + abs($len) / $w / $g}]
    }
    lappend ROUTES [list $name $r $segs]
}
proc lab {name layer x0 y0 x1 y1} {
    global PORTS
    lappend PORTS [list $name $layer $x0 $y0 $x1 $y1]
}

# TOP LEVEL
# The Q half lies right of x = 0 and the I half is its mirror image. Bottom to top: the f/4
# lines, the Gilbert cells (near the axis XGA and XGD on the LI lines, far out XGB and XGC
# on the LQ lines), the LO lines, the two tank lines (TP under TN, m4 and m5 together), then
# the PNR load near the axis and the cap array outside it, with the array's switch lines and
# supplies and the VBP line taken to the axis. The LO resistors stand in the axis column, the
# gate bias resistors above the LO lines, and the LO coupling caps in a row under the core.
# XGB's outputs and f/4 inputs are both crossed, which is the same circuit as the schematic's
# crossed outputs, so all four cells drive their tank the same way round.
proc draw_top {} {
    global GC PNR ARR CORE_XCLIP CORE_XRIP CORE_XRBIP CORE_XSLIP PORTS TOP
    set PORTS {}
    draw_gc
    draw_pnr
    draw_arr
    load catsy_core
    set Wg [dict get $GC W]; set Hg [dict get $GC H]
    set Wp [dict get $PNR W]; set Hp [dict get $PNR H]
    set Wa [dict get $ARR W]; set Ha [dict get $ARR H]
    set a 7.0
    set yF 6.0
    set yL0 [sn [expr {$yF + $Hg + 0.5}]]
    set yT0 [sn [expr {$yL0 + 4.6}]]
    set wT 12.0
    set tline(P) [list $yT0 [expr {$yT0 + $wT}]]
    set tline(N) [list [expr {$yT0 + $wT + 2.0}] [expr {$yT0 + 2 * $wT + 2.0}]]
    set yB [sn [expr {$yT0 + 2 * $wT + 6.0}]]
    set yTop [sn [expr {$yB + $Ha + 1.0}]]
    set xE [sn [expr {max($a + 2 * $Wg, $a + 2.0 + $Wp + 2.0 + $Wa)}]]
    foreach k {0 1 2 3} net {I4P I4N Q4P Q4N} {
        set fy($net) [list [expr {$yF - 1.8 - $k * 1.2}] [expr {$yF - 1.0 - $k * 1.2}]]
    }
    foreach k {0 1 2 3} net {LIP LIN LQP LQN} {
        set ly($net) [list [expr {$yL0 + $k * 1.0}] [expr {$yL0 + $k * 1.0 + 0.6}]]
    }

    # GILBERT CELLS
    # instance, mirrored, x, LOP and LON lines, INP and INN lines
    set cells [list \
        xga 1 [expr {-$a - $Wg}] LIP LIN I4P I4N \
        xgb 1 [expr {-$a - 2 * $Wg}] LQP LQN Q4N Q4P \
        xgd 0 $a LIP LIN Q4P Q4N \
        xgc 0 [expr {$a + $Wg}] LQP LQN I4P I4N]
    foreach {inst m x lop lon inp inn} $cells {
        set pl [place catsy_core_gc $inst $x $yF $Wg $m]
        foreach r [dict get $GC risers] {
            lassign $r net x0 x1
            lassign [tr $pl [list $x0 $x1]] x0 x1
            set line [expr {$net eq "LOP" ? $lop : $lon}]
            p m1 $x0 [expr {$yF + $Hg - 0.1}] $x1 [lindex $ly(LQN) 1]
            p via1 [expr {$x0 + 0.03}] [expr {[lindex $ly($line) 0] + 0.1}] [expr {$x1 - 0.03}] [expr {[lindex $ly($line) 1] - 0.1}]
        }
        foreach pin {inp inn} net [list $inp $inn] {
            lassign [tr $pl [dict get $GC $pin]] x0 x1
            lassign $fy($net) y0 y1
            p m4 $x0 $y0 $x1 [expr {$yF + 0.1}]
            vs 2 4 [expr {$x0 + 0.5}] [expr {$y0 + 0.15}] [expr {$x1 - 0.5}] [expr {$y1 - 0.15}] 0.1
        }
        foreach pin {outp outn} t {P N} {
            lassign [tr $pl [dict get $GC $pin]] x0 x1
            lassign $tline($t) y0 y1
            p m3 $x0 [expr {$yF + $Hg - 0.1}] $x1 $y1
            p via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.3}] [expr {$x1 - 0.1}] [expr {$y1 - 0.3}]
        }
    }
    # lines across the core, and the cells' bias and VSS lines across the axis column
    foreach net {I4P I4N Q4P Q4N} { p m2 [expr {-$xE}] [lindex $fy($net) 0] $xE [lindex $fy($net) 1] }
    foreach net {LIP LIN LQP LQN} { p m2 [expr {-$xE}] [lindex $ly($net) 0] $xE [lindex $ly($net) 1] }
    lassign [dict get $GC nb] y0 y1
    p m1 [expr {-$a - 0.5}] [expr {$yF + $y0}] [expr {$a + 0.5}] [expr {$yF + $y1}]
    lab NB_GC m1 -0.5 [expr {$yF + $y0}] 0.5 [expr {$yF + $y1}]
    lassign [dict get $GC vgm] y0 y1
    p m2 [expr {-$a - 0.5}] [expr {$yF + $y0}] [expr {$a + 0.5}] [expr {$yF + $y1}]
    lab VGM m2 -0.5 [expr {$yF + $y0}] 0.5 [expr {$yF + $y1}]
    lassign [dict get $GC vss] y0 y1
    p m4 [expr {-$a - 0.5}] [expr {$yF + $y0}] [expr {$a + 0.5}] [expr {$yF + $y1}]
    foreach net {I4P I4N Q4P Q4N} { lab $net m2 -0.5 [lindex $fy($net) 0] 0.5 [lindex $fy($net) 1] }

    # LO LOW-PASS RESISTORS IN THE AXIS COLUMN
    # Each line's coupling cap lies under the core, mirrored about the axis: LIP and LIN outside,
    # LQP and LQN inside. Its top plate reaches the resistor's m3 riser on an m4 track, the
    # outer pair above the inner pair, so no two tracks cross.
    set rl [expr {[size $CORE_XRIP l] / 2.0}]
    set bc [gen sky130_fd_pr__cap_mim_m3_1 xclip [list w [size $CORE_XCLIP w] l [size $CORE_XCLIP l]]]
    foreach inst {xclqp xclqn xclin} { gen sky130_fd_pr__cap_mim_m3_1 $inst [list w [size $CORE_XCLIP w] l [size $CORE_XCLIP l]] }
    set wc [wid $bc]; set hc [hgt $bc]
    set yC [expr {-5.0 - $hc}]
    set yP [sn [expr {$yC - 1.5}]]
    set ctrack(0) {-1.6 -0.8}; set ctrack(1) {-3.0 -2.2}
    set k 0
    foreach inst {xrip xrqp xrqn xrin} cap {xclip xclqp xclqn xclin} net {LIP LQP LQN LIN} port {LO2_IP LO2_QP LO2_QN LO2_IN} {
        gen sky130_fd_pr__res_generic_po $inst $CORE_XRIP
        set b [put $inst [expr {-6.5 + $k * 3.3}] [expr {$yF + 33.5}]]
        set rx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
        set ry [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
        set hw [expr {min([size $CORE_XRIP w] / 2.0 - 0.2, 0.3)}]
        p m1 [expr {$rx - $hw}] [expr {$ry + $rl + 0.5}] [expr {$rx + $hw}] [lindex $ly($net) 1]
        p via1 [expr {$rx - 0.13}] [expr {[lindex $ly($net) 0] + 0.1}] [expr {$rx + 0.13}] [expr {[lindex $ly($net) 1] - 0.1}]
        vs 1 3 [expr {$rx - $hw + 0.05}] [expr {$ry - $rl - 1.6}] [expr {$rx + $hw - 0.05}] [expr {$ry - $rl - 0.6}] 0.05
        # coupling cap, its track and the port on its bottom plate
        set xc [expr {($k - 2) * ($wc + 2.0) + 1.0}]
        set bb [put $cap $xc $yC]
        set cx [expr {$xc + $wc / 2.0}]
        lassign $ctrack([expr {$k == 0 || $k == 3 ? 0 : 1}]) t0 t1
        p m4 [expr {$cx - 2.0}] [expr {$yC + $hc - 1.5}] [expr {$cx + 2.0}] $t1
        p m4 [expr {min($cx - 2.0, $rx - 0.4)}] $t0 [expr {max($cx + 2.0, $rx + 0.4)}] $t1
        p via3 [expr {$rx - 0.3}] [expr {$t0 + 0.1}] [expr {$rx + 0.3}] [expr {$t1 - 0.1}]
        p m3 [expr {$rx - 0.4}] $t0 [expr {$rx + 0.4}] [expr {$ry - $rl - 0.55}]
        p m3 [expr {$cx - 0.4}] $yP [expr {$cx + 0.4}] [expr {$yC + 0.1}]
        set lo($port) [list [expr {$cx - 0.4}] [expr {$cx + 0.4}]]
        set rxs($net) $rx
        incr k
    }

    # GATE BIAS RESISTORS ABOVE THE LO LINES, TOPS ON VDD
    set br [gen sky130_fd_pr__res_high_po_0p69 xrbip $CORE_XRBIP]
    foreach inst {xrbqp xrbqn xrbin} { gen sky130_fd_pr__res_high_po_0p69 $inst $CORE_XRBIP }
    set wr [wid $br]; set hr [hgt $br]
    set bl [expr {[size $CORE_XRBIP l] / 2.0}]
    set yR [sn [expr {[lindex $ly(LQN) 1] + 1.0}]]
    set ryc [expr {$yR + $hr / 2.0}]
    set rtop [list [expr {$ryc + $bl + 0.5}] [expr {$ryc + $bl + 1.3}]]
    set rbot [list [expr {$ryc - $bl - 1.3}] [expr {$ryc - $bl - 0.5}]]
    foreach inst {xrbip xrbqp xrbqn xrbin} net {LIP LQP LQN LIN} {
        set rx $rxs($net)
        put $inst [sn [expr {$rx - $wr / 2.0}]] $yR
        p m1 [expr {$rx - 0.2}] [lindex $ly($net) 0] [expr {$rx + 0.2}] [lindex $rbot 1]
        p via1 [expr {$rx - 0.13}] [expr {[lindex $ly($net) 0] + 0.1}] [expr {$rx + 0.13}] [expr {[lindex $ly($net) 1] - 0.1}]
        p via1 [expr {$rx - 0.13}] [expr {[lindex $rtop 0] + 0.1}] [expr {$rx + 0.13}] [expr {[lindex $rtop 1] - 0.1}]
    }
    lassign $rtop r0 r1
    p m2 [expr {$rxs(LIP) - 0.3}] $r0 [expr {max(4.1, $rxs(LIN) + 0.3)}] $r1
    p via2 2.6 [expr {$r0 + 0.1}] 4.0 [expr {$r1 - 0.1}]

    # LO SETTLE SWITCHES ABOVE THE BIAS RESISTORS
    # One row mirrored about the axis, the I pair outside and the Q pair inside as in the resistor
    # column, wells 1.35 um apart. Every drain riser (m3) runs down over all four LO lines and
    # has its via on its own line only, so each line carries the same riser metal and the same
    # three crossings.
    set pfet sky130_fd_pr__pfet_01v8
    set snf [size $CORE_XSLIP nf]
    set sfw [expr {double([size $CORE_XSLIP w]) / $snf}]
    set sl [size $CORE_XSLIP l]
    set yRt [expr {$yR + $hr}]
    set svdd [list [expr {$yRt + 0.2}] [expr {$yRt + 0.8}]]
    set yS [sn [expr {$yRt + 1.2}]]
    set gap 1.35
    set xs 0
    set ws 0
    foreach inst {xslqn xslin xslqp xslip} net {LQN LIN LQP LIP} s {1 1 -1 -1} k {0 1 0 1} {
        set x0 [expr {$gap / 2.0 + $k * ($ws + $gap)}]
        # Gate contact at the top only, so the source can leave at the bottom. It also keeps this
        # cell apart from the PNR pieces: the generator names a cell by a short hash of its
        # parameters, and w 3 nf 1 hashes like their w 4 nf 5, so Magic would reuse their cell.
        set d [mos $pfet $inst $sfw $sl $snf [sn [expr {$s > 0 ? $x0 : -$x0 - $ws}]] $yS {botc 0}]
        set b [dict get $d box]
        set ws [wid $b]
        set cy [dict get $d cy]
        set strips [dict get $d strips]
        set xd [lindex $strips [expr {$s > 0 ? 1 : 0}]]
        set xv [lindex $strips [expr {$s > 0 ? 0 : 1}]]
        lassign $svdd v0 v1
        # source down to the VDD line, tied to the ring on the way
        p m1 [expr {$xv - 0.115}] $v0 [expr {$xv + 0.115}] $cy
        p m1 [expr {$xv - 0.13}] $v0 [expr {$xv + 0.13}] $v1
        p via1 [expr {$xv - 0.13}] [expr {$v0 + 0.1}] [expr {$xv + 0.13}] [expr {$v1 - 0.1}]
        p mcon [expr {$xv - 0.085}] [expr {[lindex $b 1] + 0.18}] [expr {$xv + 0.085}] [expr {[lindex $b 1] + 0.35}]
        # drain riser
        vs 1 3 [expr {$xd - 0.14}] [expr {$cy - 0.5}] [expr {$xd + 0.14}] [expr {$cy + 0.5}] 0.03
        p m3 [expr {$xd - 0.2}] [lindex $ly(LIP) 0] [expr {$xd + 0.2}] [expr {$cy + 0.53}]
        lassign $ly($net) y0 y1
        vs 2 3 [expr {$xd - 0.15}] [expr {$y0 + 0.1}] [expr {$xd + 0.15}] [expr {$y1 - 0.1}] 0.05
        set sg($inst) [list [lindex [dict get $d gates] 0] [lindex [dict get $d top] 0]]
        set xs [expr {max($xs, abs([lindex $b 0]), abs([lindex $b 2]))}]
        set yst [lindex $b 3]
    }
    # VDD line onto the riser, and LOSETB over the row with the gates up to it
    lassign $svdd v0 v1
    p m2 [expr {-$xs}] $v0 $xs $v1
    p via2 2.6 [expr {$v0 + 0.1}] 4.0 [expr {$v1 - 0.1}]
    # The VDD riser (m3, x 2.5 to 4.1) runs beside the LQN drain only, so a VDD stub mirrors it
    # over the row and gives LQP the same neighbour.
    p m3 -4.1 $r0 -2.5 [expr {$yst + 0.9}]
    p via2 -4.0 [expr {$r0 + 0.1}] -2.6 [expr {$r1 - 0.1}]
    p via2 -4.0 [expr {$v0 + 0.1}] -2.6 [expr {$v1 - 0.1}]
    set setb [list [expr {$yst + 0.3}] [expr {$yst + 0.9}]]
    lassign $setb y0 y1
    p m2 [expr {-$xs}] $y0 $xs $y1
    foreach inst {xslip xslqp xslqn xslin} {
        lassign $sg($inst) gx gy
        p m1 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] $y1
        p via1 [expr {$gx - 0.13}] [expr {$y0 + 0.1}] [expr {$gx + 0.13}] [expr {$y1 - 0.1}]
    }
    lab LOSETB m2 -0.5 $y0 0.5 $y1

    # LOADS
    array set up [dict get $ARR up]
    foreach side {I Q} m {1 0} s {-1 1} {
        set pp [place catsy_core_pnr xp[string tolower $side] [expr {$side eq "Q" ? $a + 2.0 : -$a - 2.0 - $Wp}] $yB $Wp $m]
        set pa [place catsy_core_arr xa[string tolower $side] [expr {$side eq "Q" ? $xE - $Wa : -$xE}] $yB $Wa $m]
        # PNR: TN reaches the upper line, TP passes under it to the lower one
        foreach pin {tn tp} t {N P} {
            lassign [tr $pp [dict get $PNR $pin]] x0 x1
            lassign $tline($t) y0 y1
            p m3 $x0 [expr {$y0 + 0.3}] $x1 [expr {$yB + 0.5}]
            p via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.5}] [expr {$x1 - 0.1}] [expr {$y1 - 0.5}]
        }
        # array: TN strap onto the upper line's m5, TP strap down to m3 and under it
        lassign [tr $pa [dict get $ARR tn]] x0 x1
        p m5 $x0 [expr {[lindex $tline(N) 1] - 0.5}] $x1 [expr {$yB + 0.5}]
        lassign [tr $pa [dict get $ARR tp]] x0 x1
        set ys [expr {[lindex $tline(N) 1] + 1.6}]
        p m5 $x0 $ys $x1 [expr {$yB + 0.5}]
        vs 3 5 [expr {$x0 + 0.5}] [expr {$ys + 0.2}] [expr {$x1 - 0.5}] [expr {$ys + 1.4}] 0.1
        lassign $tline(P) y0 y1
        p m3 [expr {$x0 + 0.4}] [expr {$y0 + 0.3}] [expr {$x1 - 0.4}] [expr {$ys + 1.5}]
        p via3 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
        # tank lines on m4 and m5, ports at the outer end
        foreach t {P N} {
            lassign $tline($t) y0 y1
            set xa [expr {$s * $a}]; set xb [expr {$s * $xE}]
            p m4 $xa $y0 $xb $y1
            p m5 $xa $y0 $xb $y1
            p via4 [expr {min($xa, $xb) + 0.5}] [expr {$y0 + 0.5}] [expr {max($xa, $xb) - 0.5}] [expr {$y1 - 0.5}]
            lab T${side}$t m5 [expr {min($xb, $xb - 2.0 * $s)}] $y0 [expr {max($xb, $xb - 2.0 * $s)}] $y1
        }
        # centre tap up to the top edge
        lassign [tr $pp [dict get $PNR ct]] x0 x1
        p m3 $x0 [expr {$yB + $Hp - 0.5}] $x1 $yTop
        lab CT$side m3 $x0 [expr {$yTop - 1.0}] $x1 $yTop
        # VBP line and the array's top tracks to the axis
        lassign [dict get $PNR vbp] y0 y1
        lassign [tr $pp [dict get $PNR vbpx]] x0 x1
        p m2 [expr {min(0, $x0)}] [expr {$yB + $y0}] [expr {max(0, $x1)}] [expr {$yB + $y1}]
        foreach net {SW0 SW1 SW2 VDD VSS} {
            lassign $up($net) y0 y1
            lassign [tr $pa [list 0 $Wa]] x0 x1
            p m2 [expr {min(0, $x0)}] [expr {$yB + $y0}] [expr {max(0, $x1)}] [expr {$yB + $y1}]
        }
    }
    foreach port {LO2_IP LO2_IN LO2_QP LO2_QN} { lab $port m3 [lindex $lo($port) 0] $yP [lindex $lo($port) 1] [expr {$yP + 1.0}] }

    # SUPPLIES: VDD on m5 from the PNR plates across the axis and up to the arrays' VDD track,
    # VSS on m4 from the Gilbert cells' strap up the axis to the arrays' VSS track
    lassign [dict get $PNR vdd] y0 y1
    p m5 [expr {-$a - 2.5}] [expr {$yB + $y0}] [expr {$a + 2.5}] [expr {$yB + $y1}]
    lassign $up(VDD) v0 v1
    p m5 -4.5 [expr {$yB + $y0}] 4.5 [expr {$yB + $v1 + 0.2}]
    vs 2 3 2.6 [expr {$yB + $v0 + 0.1}] 4.0 [expr {$yB + $v1 - 0.1}] 0.1
    p m3 2.5 [lindex $rtop 0] 4.1 [expr {$yB + $v1}]
    vs 3 5 2.6 [expr {$yB + $v0 - 1.7}] 4.0 [expr {$yB + $v0 - 0.3}] 0.1
    lassign $up(VSS) s0 s1
    lassign [dict get $GC vss] y0 y1
    p m4 -1.5 [expr {$yF + $y0}] 1.5 [expr {$yB + $s1}]
    vs 2 4 -1.0 [expr {$yB + $s0 + 0.1}] 1.0 [expr {$yB + $s1 - 0.1}] 0.1
    lassign [dict get $PNR vbp] y0 y1
    lab VBP m2 -0.5 [expr {$yB + $y0}] 0.5 [expr {$yB + $y1}]
    foreach net {SW0 SW1 SW2} { lab $net m2 -0.5 [expr {$yB + [lindex $up($net) 0]}] 0.5 [expr {$yB + [lindex $up($net) 1]}] }
    lab VDD m5 -4.0 [expr {$yB + [lindex [dict get $PNR vdd] 0]}] 4.0 [expr {$yB + [lindex [dict get $PNR vdd] 1]}]
    lab VSS m4 -1.5 [expr {$yF + [lindex [dict get $GC vss] 0]}] 1.5 [expr {$yF + [lindex [dict get $GC vss] 1]}]

    # PORTS IN THE SCHEMATIC'S ORDER
    foreach name {TIP TIN TQP TQN CTI CTQ LO2_IP LO2_IN LO2_QP LO2_QN I4P I4N Q4P Q4N VGM NB_GC VBP SW0 SW1 SW2 VDD VSS LOSETB} {
        lassign [lsearch -index 0 -inline $PORTS $name] name layer x0 y0 x1 y1
        p $layer $x0 $y0 $x1 $y1
        label $name c $layer
        port make
    }
    # ROUTE RESISTANCES OF THE Q HALF (the I half is its mirror image)
    # Tank: along the line from the port's middle to the riser's middle, then up or down the
    # riser to the middle of the line; the Gilbert risers also from their output track.
    global ROUTES
    set ROUTES {}
    set xp [expr {$xE - 1.0}]
    set pp [list [expr {$a + 2.0}] $Wp 0]
    set pa [list [expr {$xE - $Wa}] $Wa 0]
    foreach t {P N} {
        lassign $tline($t) y0 y1
        set ym [expr {($y0 + $y1) / 2.0}]
        lassign [tr $pa [dict get $ARR t[string tolower $t]]] x0 x1
        set line [list {m4 m5} [expr {$xp - ($x0 + $x1) / 2.0}] $wT]
        if {$t eq "N"} {
            route "T$t array" [list $line [list m5 [expr {$yB - $y1}] [expr {$x1 - $x0}]]]
        } else {
            set ys [expr {[lindex $tline(N) 1] + 1.6}]
            route "T$t array" [list $line [list m3 [expr {$ys + 1.4 - $ym}] [expr {$x1 - $x0 - 0.8}]] [list m5 [expr {$yB - $ys}] [expr {$x1 - $x0}]]]
        }
        lassign [tr $pp [dict get $PNR t[string tolower $t]]] x0 x1
        route "T$t PNR" [list [list {m4 m5} [expr {$xp - ($x0 + $x1) / 2.0}] $wT] [list m3 [expr {$yB - $ym}] [expr {$x1 - $x0}]]]
        foreach inst {xgd xgc} x [list $a [expr {$a + $Wg}]] {
            lassign [tr [list $x $Wg 0] [dict get $GC out[string tolower $t]]] x0 x1
            set yo [lindex [dict get $GC outy] [expr {$t eq "P" ? 0 : 1}]]
            route "T$t $inst" [list [list {m4 m5} [expr {$xp - ($x0 + $x1) / 2.0}] $wT] [list m3 [expr {$ym - $yF - $yo}] [expr {$x1 - $x0}]]]
        }
    }
    # VDD: from the port's middle across the axis to the PNR plate, then across the plate to
    # the farthest source stack of the pair
    lassign [dict get $PNR vdd] v0 v1
    lassign [tr $pp [dict get $PNR vddx]] x0 x1
    route "VDD PNR" [list [list m5 [expr {$a + 2.0}] [expr {$v1 - $v0}]] [list {m4 m5} [expr {$x1 - $a - 2.0}] [expr {$v1 - $v0}]]]

    set TOP [dict create a $a yP $yP yF $yF yL0 $yL0 yT0 $yT0 wT $wT yB $yB yTop $yTop xE $xE]
}

# MAIN
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext *.gds] { file delete $f }
draw_top
select top cell
drc check
drc catchup
puts "CATSY DRC [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "CATSY WHY [llength $boxes] $why :: [lrange [lmap b $boxes {lmap v $b {expr {$v * 0.005}}}] 0 2]" }
puts "CATSY $TOP"
foreach m {m3 m4 m5} { puts "CATSY SHEET $m [sheet $m] ohm/sq" }
foreach r $ROUTES {
    set segs [lmap seg [lindex $r 2] { format "%s %.1f x %.1f um" [join [lindex $seg 0] +] [expr {abs([lindex $seg 1])}] [lindex $seg 2] }]
    puts [format "CATSY ROUTE %-9s %.3f ohm: %s" [lindex $r 0] [lindex $r 1] [join $segs ", "]]
}
writeall force
gds write catsy_core.gds
puts "CATSY wrote build/layout/catsy_core.gds"
quit -noprompt
