# qdiv layout

drc off
snap internal
random seed 1
load qdiv

set tracks [dict create]
set extent [dict create]
set columns {}
set outputs {}
array set dev {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# Centre a generated cell on (x, y)
proc place {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Give each net of a channel its metal4 track
proc channel {name args} {
    global tracks
    foreach {net y} $args {dict set tracks $name $net $y}
}

# Tell whether a metal3 column keeps clear of the others, which it may
# only meet head on where they carry its own net
proc clear {net x y1 y2} {
    global columns
    foreach column $columns {
        lassign $column x0 low high other
        set dx [expr {abs($x0 - $x)}]
        if {$dx < 0.5 && ($other ne $net || $dx > 0.001) && $y1 < $high && $low < $y2} {
            return 0
        }
    }
    return 1
}

# Draw a metal3 column, at least long enough for the minimum area
proc column {net x y1 y2} {
    global columns
    set short [expr {0.52 - ($y2 - $y1)}]
    if {$short > 0} {
        set y1 [expr {$y1 - $short / 2.0}]
        set y2 [expr {$y2 + $short / 2.0}]
    }
    rect m3 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    lappend columns [list $x $y1 $y2 $net]
}

# Run metal3 from a metal2 point at y to the net's track in a channel, in the
# first candidate column that clears the other nets, and return its x
proc pin {net channel y candidates} {
    global tracks extent
    set track [dict get $tracks $channel $net]
    set y1 [expr {min($y, $track) - 0.15}]
    set y2 [expr {max($y, $track) + 0.15}]
    set short [expr {0.52 - ($y2 - $y1)}]
    if {$short > 0} {
        set y1 [expr {$y1 - $short / 2.0}]
        set y2 [expr {$y2 + $short / 2.0}]
    }
    foreach x $candidates {
        if {![clear $net $x $y1 $y2]} continue
        via via2 $x $y
        column $net $x $y1 $y2
        via via3 $x $track
        dict lappend extent $channel,$net $x
        return $x
    }
    error "no free column for $net at y = $y in $channel"
}

# Join metal2 points of one net with a metal3 column
proc link {net x args} {
    set y1 [expr {[lmin $args] - 0.15}]
    set y2 [expr {[lmax $args] + 0.15}]
    if {![clear $net $x $y1 $y2]} {error "$net link at x = $x meets another net"}
    foreach y $args {via via2 $x $y}
    column $net $x $y1 $y2
}

# Join a net's tracks in several channels with a metal3 column
proc feed {net x args} {
    global tracks extent
    set ys {}
    foreach channel $args {
        set y [dict get $tracks $channel $net]
        lappend ys $y
        via via3 $x $y
        dict lappend extent $channel,$net $x
    }
    set y1 [expr {[lmin $ys] - 0.15}]
    set y2 [expr {[lmax $ys] + 0.15}]
    if {![clear $net $x $y1 $y2]} {error "$net feed at x = $x meets another net"}
    column $net $x $y1 $y2
}

# Candidate columns at the given offsets from x, counted toward side
proc near {x side args} {
    return [lmap step $args {expr {$x + $side * $step}}]
}

# Draw a transistor whose gate contacts lie on y = yg, its body below them
# for dir 1 and above them for dir -1, and keep its geometry for the straps
proc mos {name type cx yg w l ng dir guard} {
    global dev
    set finger [expr {double($w) / $ng}]
    box 0 0 0 0
    # A ringed transistor takes gate contacts at both ends, since its ring
    # would otherwise sit too close to the gate's bare end for the implant
    # rules.
    if {$guard} {
        set topc 1
        set botc 1
        set offset 0.22
    } else {
        set topc [expr {$dir > 0}]
        set botc [expr {$dir < 0}]
        set offset 0.125
    }
    # Bare transistors keep metal1 to the contacts' own width, which takes a
    # third off the coupling between neighbouring drain and source fingers.
    set surround [expr {$guard ? 0.05 : 0.0}]
    magic::gencell sg13g2::$type $name w $finger l $l nf $ng m 1 guard $guard \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 metal_surround $surround
    place $name $cx [expr {$yg - $dir * ($finger / 2.0 + $offset)}]
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set j 0} {$j <= $ng} {incr j} {
        lappend stripes [expr {$cx + ($j - $ng / 2.0) * $pitch}]
    }
    set dev($name) [dict create cx $cx yg $yg dir $dir l $l ng $ng guard $guard stripes $stripes \
        near [expr {$yg - $dir * 0.5}] far [expr {$yg - $dir * ($finger - 0.01)}] \
        half [expr {($ng * $l + ($ng - 1) * 0.38 + 0.68) / 2.0}]]

    # widen the narrow fingers' metal1 over their end contacts
    if {!$guard} {
        set ends [list [expr {$yg - $dir * 0.29}] [expr {$yg - $dir * ($finger + 0.15)}]]
        foreach x $stripes {
            foreach y $ends sign [list [expr {-$dir}] $dir] {
                rect m1 [expr {$x - 0.13}] [expr {min($y, $y + $sign * 0.16)}] \
                    [expr {$x + 0.13}] [expr {max($y, $y + $sign * 0.16)}]
            }
        }
    }

    # strap the gate contacts
    set pad [expr {max(0.13, ($l - 0.04) / 2.0)}]
    set first [expr {$cx - ($ng - 1) * $pitch / 2.0 - $pad}]
    set last [expr {$cx + ($ng - 1) * $pitch / 2.0 + $pad}]
    set first [expr {min($first, $cx - 0.25) - 0.1 * !$guard}]
    set last [expr {max($last, $cx + 0.25) + 0.1 * !$guard}]
    rect m1 $first [expr {$yg - 0.105}] $last [expr {$yg + 0.105}]
    if {$guard} {
        set yf [expr {$yg - $dir * ($finger + 0.44)}]
        rect m1 $first [expr {$yf - 0.105}] $last [expr {$yf + 0.105}]
    }
    dict set dev($name) reach [list [expr {$first + 0.15}] [expr {$last - 0.15}]]
}

proc geometry {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Strap the drains (odd stripes) or sources (even stripes) in metal2 at the
# near end of the fingers, by the gate, or at the far end, out to xs
proc strap {name kind end xs} {
    set y [geometry $name $end]
    set picked {}
    set j 0
    foreach x [geometry $name stripes] {
        if {$j % 2 == ($kind eq "drain")} {
            lappend picked $x
            via via1 $x $y
            if {![geometry $name guard]} {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            }
        }
        incr j
    }
    set all [concat $picked $xs]
    set x1 [expr {[lmin $all] - 0.15}]
    set x2 [expr {[lmax $all] + 0.15}]
    set short [expr {0.76 - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2.0}]
        set x2 [expr {$x2 + $short / 2.0}]
    }
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    return $y
}

# Strap drains or sources and run them to a track
proc terminal {name kind end net channel candidates} {
    set y [geometry $name $end]
    set x [pin $net $channel $y $candidates]
    strap $name $kind $end [list $x]
    return $x
}

# Take the gate strap through via1 and a metal2 riser to a track beyond it
proc gate {name net channel candidates} {
    set yg [geometry $name yg]
    set dir [geometry $name dir]
    set y [expr {$yg + $dir * 0.6}]
    lassign [geometry $name reach] x1 x2
    set x [pin $net $channel $y [lmap x $candidates {
        if {$x < $x1 - 0.001 || $x > $x2 + 0.001} continue
        set x
    }]]
    via via1 $x $yg
    rect m2 [expr {$x - 0.1}] [expr {min($yg - $dir * 0.16, $y + $dir * 0.15)}] \
        [expr {$x + 0.1}] [expr {max($yg - $dir * 0.16, $y + $dir * 0.15)}]
    return $x
}

# Tie an outer source stripe of a ringed transistor to its ring in metal1
proc bridge {name side} {
    set cx [geometry $name cx]
    set half [geometry $name half]
    set y [geometry $name far]
    set x [expr {$cx + $side * ($half + 0.11)}]
    rect m1 [expr {$x - 0.21}] [expr {$y - 0.15}] [expr {$x + 0.21}] [expr {$y + 0.15}]
}

# Draw a poly resistor centred on (cx, cy) and return the y of its lower and
# upper heads
proc res {type name cx cy w l} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l m 1 nx 1 guard 0 bar 0 vias 0
    place $name $cx $cy
    set head [expr {$l / 2.0 + 0.24}]
    return [list [expr {$cy - $head}] [expr {$cy + $head}]]
}

# Take a resistor head up through via1 and a metal2 pad at x
proc pad {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
}

# Run a resistor head to a track
proc head {net channel y candidates} {
    set x [pin $net $channel $y $candidates]
    pad $x $y
    return $x
}

# Columns across a resistor head of width w, from the side given first
proc across {cx w side} {
    set reach [expr {$w / 2.0 - 0.22}]
    set xs {}
    for {set k 0} {$k * 0.5 <= 2 * $reach + 0.001} {incr k} {
        lappend xs [expr {$cx + $side * ($reach - $k * 0.5)}]
    }
    if {![llength $xs]} {set xs [list $cx]}
    return $xs
}

# Substrate tap strip
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Latch core
# Each half holds one latch, the pair whose drains are op in its upper row
# and the pair whose drains are on in its lower row, so that both outputs
# and every gate they drive meet in the channel between the rows. The right
# half mirrors the left one.
set yc 2.1
channel core mp 1.5 sp 0.5 mn -0.5 sn -1.5
channel coreL it 0.5 vss -0.5 vcml -1.5
channel coreR qt -0.5 vss 0.5 vcml 1.5
channel top vdd 13.2
channel upper vss 9.2
channel lower vss -9.2
set xa 2.17
set xb 5.11
set xlink 6.78
set xc 8.45
set xd 12.42
set xe 16.37

# Channels below the core, top down
set ysw -13.0
channel clk ckp -13.6 ckn -14.6
channel clkL mt -15.6 vdd -16.6
channel clkR st -15.6 vdd -16.6
channel tailL vlt -21.8 vss -22.8
channel tailR vlt -21.8 vss -22.8
channel buf bp -24.4 bn -24.4 vdd -25.4
channel tail gn -31.6 gp -31.6 at -32.6 vdd -34.8
channel tail2 vcml -35.5 vss -36.5
channel tail3 vcml -40.4 vss -41.4
channel bias vtop -24.6 vdd -37.08
channel conv cref -47.9 ct -47.9 dcc_ctl -47.9 vcv -46.9 vmid -46.9 vbp -45.9 vbn -44.9 \
    vlt -43.9 vcml -42.9
channel convb cs -53.2 vss -54.2 vdd -55.2

proc half {s names nets} {
    global xa xb xlink xc xd xe yc ysw outputs
    dict with names {}
    dict with nets {}
    set in [expr {-$s}]

    # pairs whose drains are op, above the channel
    mos $t2 sg13_lv_nmos [expr {$s * $xa}] $yc 16 0.13 4 -1 0
    mos $h2 sg13_lv_nmos [expr {$s * $xb}] $yc 20 0.13 4 -1 0
    # pairs whose drains are on, below it
    mos $t1 sg13_lv_nmos [expr {$s * $xa}] -$yc 16 0.13 4 1 0
    mos $h1 sg13_lv_nmos [expr {$s * $xb}] -$yc $hold1 0.13 4 1 0

    # Each column of devices carries four metal3 columns. The two that cross
    # the whole channel, the hold pair's gates, keep to opposite ends, so
    # that no latch output runs beside its own complement.
    if {$s < 0} {
        set slot {t2d -0.75 t2g 0.25 t1d -0.25 t1g 0.75}
    } else {
        set slot {t2d -0.25 t2g 0.75 t1d 0.25 t1g -0.75}
    }
    lappend slot h2d -0.25 h2g 0.75 h1d 0.25 h1g -0.75
    set ax [expr {$s * $xa}]
    set bx [expr {$s * $xb}]
    terminal $t2 drain near $op core [near $ax $in [dict get $slot t2d]]
    terminal $h2 drain near $op core [near $bx $in [dict get $slot h2d]]
    terminal $t1 drain near $on core [near $ax $in [dict get $slot t1d]]
    terminal $h1 drain near $on core [near $bx $in [dict get $slot h1d]]
    gate $t2 $xp core [near $ax $in [dict get $slot t2g]]
    gate $t1 $xn core [near $ax $in [dict get $slot t1g]]
    gate $h2 $on core [near $bx $in [dict get $slot h2g]]
    gate $h1 $op core [near $bx $in [dict get $slot h1g]]

    # output stage, its tail in the channel beyond the loads
    # The tail's own tracks then start where the latch outputs' end.
    mos $o1 sg13_lv_nmos [expr {$s * $xc}] $yc 8 0.13 4 -1 0
    mos $o2 sg13_lv_nmos [expr {$s * $xc}] -$yc 8 0.13 4 1 0
    set ydir [expr {$s < 0 ? -1 : 1}]
    set ex [expr {$s * $xe}]
    mos $ot sg13_lv_nmos $ex [expr {$ydir * 1.125}] 8 0.26 4 $ydir 0
    set side [expr {$s < 0 ? "coreL" : "coreR"}]
    gate $o1 $op core [near [expr {$s * $xc}] $in 0.25 -0.25 0.75]
    gate $o2 $on core [near [expr {$s * $xc}] $in 0.25 -0.25 0.75]
    set x [expr {$s * ($xc + 0.9)}]
    pin $common $side [strap $o1 source near $x] [list $x]
    pin $common $side [strap $o2 source near $x] [list $x]
    terminal $ot drain far $common $side [near $ex $in 0.64 0.25 -0.25]
    gate $ot vcml $side [near $ex $in -0.25 -0.75 0.25]
    terminal $ot source near vss $side [near $ex $in -0.64 -1.28 0]

    # output loads above and below, linked straight to the drains
    lassign [res rppd $ro1 [expr {$s * $xc}] 8.6 2 6.5] low high
    set x [expr {$s * $xc + $in * 0.25}]
    link $out1 $x [strap $o1 drain far $x] $low
    pad $x $low
    lappend outputs $out1 $x $low
    head vdd top $high [across [expr {$s * $xc}] 2 $in]
    lassign [res rppd $ro2 [expr {$s * $xc}] -8.6 2 6.5] low high
    link $out2 $x [strap $o2 drain far $x] $high
    pad $x $high
    lappend outputs $out2 $x $high
    head vdd [expr {$s < 0 ? "clkL" : "clkR"}] $low [across [expr {$s * $xc}] 2 $in]

    # latch loads beyond the output stage
    lassign [res rppd $rp [expr {$s * $xd}] 7.18 4 9.1] low high
    head $op core $low [across [expr {$s * $xd}] 4 $in]
    head vdd top $high [across [expr {$s * $xd}] 4 $in]
    lassign [res rppd $rn [expr {$s * $xd}] -7.18 4 9.1] low high
    head $on core $high [across [expr {$s * $xd}] 4 $in]
    head vdd [expr {$s < 0 ? "clkL" : "clkR"}] $low [across [expr {$s * $xd}] 4 $in]

    # substrate taps on the source sides, tied to vss
    ptap [expr {$s * 0.95}] 7.8 [expr {$s * 6.6}] 8.4
    ptap [expr {$s * 0.95}] -8.4 [expr {$s * 6.6}] -7.8
    foreach channel {upper lower} y {8.1 -8.1} {
        head vss $channel $y [near $bx $in 0 0.5 -0.5]
    }

    # clock switches under the lower row
    mos $c1 sg13_lv_nmos [expr {$s * $xa}] $ysw 16 0.13 4 -1 0
    mos $c2 sg13_lv_nmos [expr {$s * $xb}] $ysw 16 0.13 4 -1 0
    gate $c1 $ck1 clk [near [expr {$s * $xa}] $in 0 0.5 -0.5]
    gate $c2 $ck2 clk [near [expr {$s * $xb}] $in 0 0.5 -0.5]
    set tails [expr {$s < 0 ? "clkL" : "clkR"}]
    foreach name [list $c1 $c2] {
        terminal $name source near $tail $tails [near [geometry $name cx] $in 0.5 -0.5 1.0]
    }

    # source links of the pairs, beside the columns
    set x [expr {$s * 0.5}]
    link $s1 $x [strap $t2 source far $x] [strap $t1 source far $x] [strap $c1 drain far $x]
    set x [expr {$s * $xlink}]
    link $s2 $x [strap $h2 source far $x] [strap $h1 source far $x] [strap $c2 drain far $x]
}

half -1 {t2 xmmt2 t1 xmmt1 h2 xmmh2 h1 xmmh1 c1 xmmc1 c2 xmmc2 o1 xmi1 o2 xmi2 ot xmit \
    ro1 xri1 ro2 xri2 rp xrm2 rn xrm1} \
    {op mp on mn xp sp xn sn s1 ms1 s2 ms2 ck1 ckp ck2 ckn tail mt out1 in out2 ip \
    common it hold1 20.02}
half 1 {t2 xmst2 t1 xmst1 h2 xmsh2 h1 xmsh1 c1 xmsc1 c2 xmsc2 o1 xmq1 o2 xmq2 ot xmqt \
    ro1 xrq1 ro2 xrq2 rp xrs2 rn xrs1} \
    {op sp on sn xp mn xn mp s1 ss1 s2 ss2 ck1 ckn ck2 ckp tail st out1 qn out2 qp \
    common qt hold1 20}
puts "qdiv: latch core placed"

# Clock buffer, second stage, on the spine below the clock channel
set yb -23.8
foreach s {-1 1} xmb {xmb1 xmb2} xrb {xrb1 xrb2} xmt {xmmtt xmstt} ck {ckn ckp} \
    b {bp bn} tail {mt st} side {L R} {
    set in [expr {-$s}]
    set cx [expr {$s * 1.5}]
    mos $xmb sg13_lv_nmos $cx $yb 28 0.13 4 -1 0
    terminal $xmb drain far $ck clk [near $cx $in 0.25 -0.25 0.75 -0.75]
    gate $xmb $b buf [near $cx $in -0.25 0.25 -0.75]
    strap $xmb source near 0
    lassign [res rppd $xrb [expr {$s * 6.85}] -20.93 7 8.2] low high
    head $ck clk $high [across [expr {$s * 6.85}] 7 $in]
    head vdd buf $low [across [expr {$s * 6.85}] 7 $in]

    # latch tail on vlt, beside the buffer
    set cx [expr {$s * 18.25}]
    mos $xmt sg13_lv_nmos $cx -21.2 80 0.26 20 -1 1
    bridge $xmt -1
    bridge $xmt 1
    terminal $xmt drain far $tail clk$side [near $cx $in 6.08 5.44 4.8]
    gate $xmt vlt tail$side [near $cx $in -6.0 -5.5 -5.0]
    terminal $xmt source near vss tail$side [near $cx $in -6.72 -6.08 -5.44]
}

# Clock buffer, first stage, with its coupling caps and bias resistors
set ya -31.0
foreach s {-1 1} xma {xma2 xma1} xra {xra2 xra1} xcc {xccn xccp} xrg {xrgn xrgp} \
    b {bp bn} g {gn gp} bias {vbn vbp} {
    set in [expr {-$s}]
    set cx [expr {$s * 1.5}]
    mos $xma sg13_lv_nmos $cx $ya 24 0.13 4 -1 0
    terminal $xma drain far $b buf [near $cx $in -0.25 0.25 -0.75 0.75]
    gate $xma $g tail [near $cx $in -0.25 0.25 -0.75]
    terminal $xma source near at tail [near $cx $in 0.75 0.25 -0.25]
    lassign [res rppd $xra [expr {$s * 4.77}] -30.73 3 8.2] low high
    head $b buf $high [across [expr {$s * 4.77}] 3 $in]
    head vdd tail $low [across [expr {$s * 4.77}] 3 $in]
    feed vdd [expr {$s * 6.65}] tail buf

    # take the bottom plate to the gate's track through via4 beside the MIM
    # The MIM is drawn without a guard ring, which would make it a cap_rfcmim.
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $xcc w 9 l 9 m 1 nx 1 ny 1
    place $xcc [expr {$s * 12.6}] -31.6
    set x [expr {$s * 7.8}]
    via via4 $x -31.6
    dict lappend extent tail,$g $x
    lassign [res rhigh $xrg [expr {$s * 20.6}] -41.84 0.5 20] low high
    head $g tail $high [list [expr {$s * 20.6}]]
    head $bias conv $low [list [expr {$s * 20.6}]]
}
puts "qdiv: clock buffer placed"

# Tails of both buffer stages under the first stage
mos xmat sg13_lv_nmos 0 -34.9 12 0.26 6 -1 1
bridge xmat -1
bridge xmat 1
terminal xmat drain far at tail {-1.28 1.28 -0.64 0.64}
gate xmat vcml tail2 {-1.6 1.6 -1.0 1.0}
terminal xmat source near vss tail2 {1.92 -1.92 0.64 -0.64}
mos xmbt sg13_lv_nmos 0 -39.8 28 0.26 14 -1 1
bridge xmbt -1
bridge xmbt 1
link bt 0 -23.3 [strap xmbt drain far 0]
feed vcml -2.6 tail2 tail3
feed vss 2.6 tail2 tail3
gate xmbt vcml tail3 {-1.6 1.6 -2.4 2.4}
terminal xmbt source near vss tail3 {1.92 -1.92 3.2 -3.2}

# Converter resistors in the right-hand corner
foreach name {xrcs xrcn xrcp} x {22.0 23.4 24.8} l {12 6.6 6.6} net {vdd vbn vbp} {
    lassign [res rppd $name $x [expr {-24.6 - $l / 2.0 - 0.24}] 0.5 $l] low high
    head vtop bias $high [list $x]
    if {$net eq "vdd"} {
        head vdd bias $low [list $x]
    } else {
        head $net conv $low [list $x]
    }
}

# Converter and bias mirrors along the bottom
set yv -48.5

# Width of a ringed transistor's ring
proc outline {l ng} {
    return [expr {$ng * $l + ($ng - 1) * 0.38 + 0.68 + 1.02}]
}

# PMOS rings stand 0.3 um apart so that their n-wells merge, and the first
# NMOS ring keeps 1.2 um from them.
set x -18.6
foreach {name type w l ng dnet gnet snet} {
    xmr2 sg13_lv_pmos 8 0.5 2 cref cref vdd
    xmr3 sg13_lv_pmos 4 0.5 1 vlt cref vdd
    xmr5 sg13_lv_pmos 2 0.5 1 vcv cref vdd
    xmr1 sg13_lv_nmos 2 0.26 1 cref vcml vss
    xmr4 sg13_lv_nmos 4 0.26 1 vlt vlt vss
    xmr6 sg13_lv_nmos 8 1 2 vcv vcv vss
    xmcvt sg13_lv_nmos 8 1 2 ct vcv vss
    xmcvk sg13_lv_nmos 8 0.5 2 cs vmid ct
    xmcv1 sg13_lv_nmos 16 0.5 4 vbn dcc_ctl cs
    xmcv2 sg13_lv_nmos 16 0.5 4 vbp vmid cs
} {
    set width [outline $l $ng]
    if {$type eq "sg13_lv_nmos" && [info exists pmos]} {
        set x [expr {$x + 0.9}]
        unset pmos
    }
    set cx [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 0.4}]
    if {$type eq "sg13_lv_pmos"} {
        set pmos 1
        set x [expr {$x - 0.1}]
    }
    mos $name $type $cx $yv $w $l $ng 1 1
    set stripes [geometry $name stripes]
    set drains {}
    set sources {}
    set j 0
    foreach v $stripes {
        if {$j % 2} {lappend drains $v} else {lappend sources $v}
        incr j
    }
    gate $name $gnet conv [near $cx 1 0 -0.5 0.5 -1.0 1.0]

    # the cascode's source and drain trade ends, so that ct and cs each stay
    # in one channel
    if {$name eq "xmcvk"} {
        terminal $name source near $snet conv [concat $sources [near $cx 1 -0.5 0.5]]
        terminal $name drain far $dnet convb [concat $drains [near $cx 1 -0.5 0.5]]
    } else {
        terminal $name drain near $dnet conv [concat $drains [near $cx 1 -0.5 0.5 1.0 -1.0]]
        terminal $name source far $snet convb [concat $sources [near $cx 1 -0.5 0.5 -1.0 1.0]]
    }
    if {$snet in {vdd vss}} {bridge $name -1}
}
puts "qdiv: converter and bias mirrors placed"

# Supply and bias spines down both sides of the block
foreach s {-1 1} side {L R} {
    feed vlt [expr {$s * 25.8}] tail$side conv
    feed vcml [expr {$s * 26.4}] core$side tail3 conv
    feed vss [expr {$s * 27.6}] upper core$side lower tail$side tail3 convb
    if {$s < 0} {
        feed vdd [expr {$s * 27.0}] top clk$side buf convb
    } else {
        feed vdd [expr {$s * 27.0}] top clk$side buf bias convb
    }
}

# Block ring, tied to the vss track at both bottom corners
set left -28.8
set right 28.8
set low -56.6
set high 14.8
ptap $left $low $right [expr {$low + 0.6}]
ptap $left [expr {$high - 0.6}] $right $high
ptap $left $low [expr {$left + 0.6}] $high
ptap [expr {$right - 0.6}] $low $right $high
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
    set y [dict get $tracks convb vss]
    foreach layer {via1 via2 via3} {via $layer $x $y}
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend columns [list $x [expr {$y - 0.2}] [expr {$y + 0.2}] vss]
    dict lappend extent convb,vss $x
}

# Draw every channel's tracks
proc trunks {} {
    global tracks extent
    set segments {}
    dict for {name nets} $tracks {
        dict for {net y} $nets {
            if {![dict exists $extent $name,$net]} continue
            set xs [dict get $extent $name,$net]
            set x1 [expr {[lmin $xs] - 0.3}]
            set x2 [expr {[lmax $xs] + 0.3}]
            rect m4 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
            lappend segments [list $x1 $x2 $y $net]
        }
    }
    return $segments
}
set segments [trunks]

# Stop on metal3 columns or metal4 tracks of different nets that meet
set clashes {}
foreach one $columns {
    foreach other $columns {
        lassign $one x1 low1 high1 net1
        lassign $other x2 low2 high2 net2
        if {$net1 < $net2 && abs($x1 - $x2) < 0.5 && $low1 < $high2 && $low2 < $high1} {
            lappend clashes "$net1/$net2 at x = [format %.2f $x1]"
        }
    }
}
foreach one $segments {
    foreach other $segments {
        lassign $one a1 b1 y1 net1
        lassign $other a2 b2 y2 net2
        if {$net1 < $net2 && abs($y1 - $y2) < 0.5 && $a1 < $b2 && $a2 < $b1} {
            lappend clashes "$net1/$net2 at y = [format %.2f $y1]"
        }
    }
}
if {[llength $clashes]} {error "wires meet: [join $clashes {, }]"}
puts "qdiv: [llength $columns] metal3 columns and [llength $segments] metal4 tracks drawn"

# Label the ports, and the latch and clock lines for probes
proc tag {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c $layer
}
proc tagtrack {net channel} {
    global tracks extent
    set xs [dict get $extent $channel,$net]
    tag $net m4 [expr {([lmin $xs] + [lmax $xs]) / 2.0}] [dict get $tracks $channel $net]
}
foreach net {mp mn sp sn} {tagtrack $net core}
foreach net {ckp ckn} {tagtrack $net clk}
foreach net {dcc_ctl vmid vcml} {tagtrack $net conv}
tagtrack vdd top
tagtrack vss convb
tag inp metal6 12.6 -31.6
tag inn metal6 -12.6 -31.6
foreach {net x y} $outputs {tag $net m3 $x $y}

# Write the views
puts "qdiv: writing qdiv.gds"
select top cell
writeall force
gds write qdiv.gds
quit -noprompt
