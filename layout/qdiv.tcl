# qdiv layout

drc off
snap internal
random seed 1
load qdiv

set used [dict create]
set pins [dict create]
set extent [dict create]
set columns {}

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

# Record a pin whose metal3 runs from (x, y) to its net's track in channel
proc pin {net x y channel} {
    global pins used
    dict lappend pins $channel $net [list $x $y]
    dict lappend used $channel $x
}

# Place a generated cell with its outline's lower left at (x, y)
proc place {name x y} {
    select cell $name
    move to [um [expr {$x - 0.28}]] [um [expr {$y - 0.28}]]
    select clear
}

proc half_width {l ng} {
    return [expr {$ng * ($l + 0.38) / 2.0 + 0.69}]
}

# One transistor in its ring, with the gates strapped at both ends and taken
# up, and the drains and sources strapped in metal2 and brought out beside
# the ring. side -1 mirrors it. The drain goes to the channel above the row,
# or below it with down set.
proc nmos {name cx y0 w l ng drain gate source side above below down} {
    set finger [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set half_w [half_width $l $ng]
    set half_h [expr {$finger / 2.0 + 0.77}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger l $l nf $ng m 1 \
        guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    place $name [expr {$cx - $half_w}] $y0
    set cy [expr {$y0 + $half_h}]
    set yg [expr {$cy + $finger / 2.0 + 0.22}]
    set yb [expr {$cy - $finger / 2.0 - 0.22}]
    set top [expr {$cy + $finger / 2.0 - 0.18}]
    set bottom [expr {$cy - $finger / 2.0 + 0.13}]
    set xd [expr {$cx + $side * ($half_w + 0.5)}]
    set xs [expr {$cx - $side * ($half_w + 0.5)}]

    # strap the gates at both ends
    set first [expr {min($cx - ($ng - 1) * $pitch / 2.0 - 0.13, $cx - 0.25)}]
    set last [expr {max($cx + ($ng - 1) * $pitch / 2.0 + 0.13, $cx + 0.25)}]
    rect m1 $first [expr {$yg - 0.105}] $last [expr {$yg + 0.105}]
    rect m1 $first [expr {$yb - 0.105}] $last [expr {$yb + 0.105}]
    via via1 $cx $yg
    set yv [expr {$y0 + 2 * $half_h + 0.6}]
    rect m2 [expr {$cx - 0.1}] [expr {$yg - 0.16}] [expr {$cx + 0.1}] [expr {$yv + 0.15}]
    via via2 $cx $yv
    pin $gate $cx $yv $above

    # strap drains and sources
    # The drains take the inner stripes, because an outer stripe adds about
    # 1 fF to the ring on every drain net.
    set drains {}
    set sources {}
    for {set k 0} {$k <= $ng} {incr k} {
        set x [expr {$cx + ($k - $ng / 2.0) * $pitch}]
        if {$k % 2 == 1} {lappend drains $x} else {lappend sources $x}
    }
    foreach x $drains {via via1 $x [expr {$top - 0.1}]}
    foreach x $sources {via via1 $x [expr {$bottom + 0.1}]}
    set dx [concat $drains $xd]
    set sx [concat $sources $xs]
    rect m2 [expr {[tcl::mathfunc::min {*}$dx] - 0.15}] [expr {$top - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$dx] + 0.15}] $top
    rect m2 [expr {[tcl::mathfunc::min {*}$sx] - 0.15}] $bottom \
        [expr {[tcl::mathfunc::max {*}$sx] + 0.15}] [expr {$bottom + 0.2}]
    via via2 $xd [expr {$top - 0.1}]
    via via2 $xs [expr {$bottom + 0.1}]
    pin $drain $xd [expr {$top - 0.1}] [expr {$down ? $below : $above}]
    pin $source $xs [expr {$bottom + 0.1}] $below
}

# Place a row from x, left to right, each entry a device and its nets
proc row {x y0 above below devices} {
    foreach {name w l ng drain gate source side down} $devices {
        set half [half_width $l $ng]
        nmos $name [expr {$x + 1.1 + $half}] $y0 $w $l $ng $drain $gate $source $side $above $below $down
        set x [expr {$x + 2.2 + 2 * $half}]
    }
    return $x
}

proc row_width {devices} {
    set width 0
    foreach {name w l ng drain gate source side down} $devices {
        set width [expr {$width + 2.2 + 2 * [half_width $l $ng]}]
    }
    return $width
}

# One rppd in its ring, the lower head on net, the upper head on vdd. The
# lower head's metal3 takes the column nearest x that is clear of the pins
# of every channel it crosses.
proc rppd {name cx cy w l net channel x} {
    global used
    set half_w [expr {$w / 2.0 + 0.74}]
    set half_h [expr {$l / 2.0 + 1.17}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 guard 1 bar 0
    place $name [expr {$cx - $half_w}] [expr {$cy - $half_h}]

    # pick a column clear of the transistors' own
    set low [expr {$cx - $w / 2.0 + 0.25}]
    set high [expr {$cx + $w / 2.0 - 0.25}]
    set best {}
    for {set step 0} {$step <= 60} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            if {$candidate < $low || $candidate > $high} continue
            set clear 1
            foreach other [concat {*}[lmap crossed [lrange {top middle} 0 [expr {$channel eq "middle"}]] {dict get $used $crossed}]] {
                if {abs($other - $candidate) < 0.6} {set clear 0; break}
            }
            if {$clear} {set best $candidate; break}
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {error "no free column for $name"}
    set head [expr {$l / 2.0 + 0.24}]
    via via2 $best [expr {$cy - $head}]
    via via2 $best [expr {$cy + $head}]
    pin $net $best [expr {$cy - $head}] $channel
    pin vdd $best [expr {$cy + $head}] vdd
}

# Join every pin of a channel to its net's metal4 track
proc trunks {channel tracks} {
    global pins extent columns
    foreach {net point} [dict get $pins $channel] {
        lassign $point x y
        set track [dict get $tracks $net]
        set y1 [expr {min($y, $track) - 0.15}]
        set y2 [expr {max($y, $track) + 0.15}]
        rect m3 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        lappend columns [list $x $y1 $y2 $net]
        via via3 $x $track
        dict lappend extent $channel,$net $x
    }
    foreach {net track} $tracks {
        if {![dict exists $extent $channel,$net]} continue
        set xs [dict get $extent $channel,$net]
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$track + 0.14}]
    }
}

# Lower row: tails, clock switches, clock buffer and the cascoded adjust pair.
# The adjust pair and its tail halves sit at the ends, so that the clock lines
# stay short.
set lower {
    xmat1 1.5 0.13 1 at vcml vss 1 1
    xma1 96 0.5 16 an dcc_ctl at 1 1
    xmit 8 0.26 4 it vcml vss 1 0
    xmmtt 24 0.26 12 mt vcml vss 1 1
    xmmc1 24 0.13 4 ms1 ckp mt 1 0
    xmmc2 24 0.13 4 ms2 ckn mt 1 0
    xmc1 8 0.26 2 ckn vdd an 1 0
    xmb1 12 0.13 4 ckn inp bt 1 0
    xmbt 12 0.26 6 bt vcml vss 1 1
    xmb2 12 0.13 4 ckp inn bt -1 0
    xmc2 8 0.26 2 ckp vdd ap -1 0
    xmsc2 24 0.13 4 ss2 ckp st -1 0
    xmsc1 24 0.13 4 ss1 ckn st -1 0
    xmstt 24 0.26 12 st vcml vss -1 1
    xmqt 8 0.26 4 qt vcml vss -1 0
    xma2 96 0.5 16 ap vmid at -1 1
    xmat2 1.5 0.13 1 at vcml vss -1 1
}
set start [expr {-[row_width $lower] / 2.0}]
set left [expr {$start - 1.5}]
set right [expr {-$start + 1.5}]
row $start 0 middle bottom $lower

# Upper row: the I half left of the clock spine, the Q half its mirror image
set upper_left {
    xmi2 8 0.13 4 ip mn it 1 0
    xmi1 8 0.13 4 in mp it 1 0
    xmmh1 31.22 0.13 4 mn mp ms2 1 0
    xmmh2 31.2 0.13 4 mp mn ms2 1 0
    xmmt1 24 0.13 4 mn sn ms1 1 0
    xmmt2 24 0.13 4 mp sp ms1 1 0
}
set upper_right {
    xmst2 24 0.13 4 sp mn ss1 -1 0
    xmst1 24 0.13 4 sn mp ss1 -1 0
    xmsh2 31.2 0.13 4 sp sn ss2 -1 0
    xmsh1 31.2 0.13 4 sn sp ss2 -1 0
    xmq1 8 0.13 4 qn sp qt -1 0
    xmq2 8 0.13 4 qp sn qt -1 0
}
# The spine's half gap keeps the upper row's source columns clear of the
# lower row's drain columns
set spine 3.4
set yupper 19.0
row [expr {-$spine - [row_width $upper_left]}] $yupper top middle $upper_left
row $spine $yupper top middle $upper_right

# Tracks, chosen so that the two lines of a pair are never neighbours,
# since the coupling within a pair loads a latch twice over
set bottom_tracks [dict create vss -1.0 mt -1.8 st -1.8 bt -2.6 at -3.4 an -4.2 ap -4.2]
set middle_tracks [dict create vcml 0 ms1 1 ss1 1 ckp 2 inp 3 ms2 4 ss2 4 dcc_ctl 5 \
    ckn 6 vmid 7 inn 8 it 9 qt 9 vdd 10]
dict for {net k} $middle_tracks {dict set middle_tracks $net [expr {8.6 + $k}]}
# Feed vdd down the spine to the cascode gates, through the gap between the
# clock buffer's load resistors
set yfeed [dict get $middle_tracks vdd]
pin vdd 0 $yfeed middle
pin vdd 0 $yfeed vdd
set top_tracks [dict create mp 0 sp 1 ip 2 qp 2 mn 3 sn 4 in 5 qn 5]
dict for {net k} $top_tracks {dict set top_tracks $net [expr {$yupper + 10.8 + $k}]}

# Load resistors above the top channel. The clock buffer's pair sits on the
# spine, and its heads drop through the gap in the upper row.
set yres [expr {$yupper + 10.8 + 5 + 1.2 + 4.42}]
foreach {name w net cx channel x} {
    xri2 2 ip -27.1 top -27.1
    xri1 2 in -23.1 top -23.1
    xrm2 6 mp -17.1 top -17.1
    xrm1 6 mn -9.1 top -9.1
    xrb1 3 ckn -2.6 middle -2.0
    xrb2 3 ckp 2.6 middle 2.0
    xrs1 6 sn 9.1 top 9.1
    xrs2 6 sp 17.1 top 17.1
    xrq1 2 qn 23.1 top 23.1
    xrq2 2 qp 27.1 top 27.1
} {
    rppd $name $cx $yres $w 6.5 $net $channel $x
}
set yvdd [expr {$yres + 4.42 + 1.0}]

# Channels
trunks bottom $bottom_tracks
trunks middle $middle_tracks
trunks top $top_tracks
trunks vdd [dict create vdd $yvdd]

# Stop on two metal3 columns of different nets that would touch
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
if {[llength $clashes]} {error "metal3 columns meet: [join $clashes {, }]"}

# Block ring, tied to the vss track at both ends
set low -5.7
set high [expr {$yvdd + 1.5}]
rect psd $left $low $right [expr {$low + 0.6}]
rect psd $left [expr {$high - 0.6}] $right $high
rect psd $left $low [expr {$left + 0.6}] $high
rect psd [expr {$right - 0.6}] $low $right $high
rect psc [expr {$left + 0.1}] [expr {$low + 0.1}] [expr {$right - 0.1}] [expr {$low + 0.5}]
rect psc [expr {$left + 0.1}] [expr {$high - 0.5}] [expr {$right - 0.1}] [expr {$high - 0.1}]
rect psc [expr {$left + 0.1}] [expr {$low + 0.1}] [expr {$left + 0.5}] [expr {$high - 0.1}]
rect psc [expr {$right - 0.5}] [expr {$low + 0.1}] [expr {$right - 0.1}] [expr {$high - 0.1}]
set vss_x [dict get $extent bottom,vss]
foreach x [list $left $right] sign {1 -1} {
    set xc [expr {$x + $sign * 0.3}]
    set xe [expr {$sign > 0 ? [tcl::mathfunc::min {*}$vss_x] : [tcl::mathfunc::max {*}$vss_x]}]
    rect m4 [expr {min($xc, $xe) - 0.2}] -1.14 [expr {max($xc, $xe) + 0.2}] -0.86
    foreach layer {via1 via2 via3} {via $layer $xc -1.0}
    rect m2 [expr {$xc - 0.2}] -1.2 [expr {$xc + 0.2}] -0.8
    rect m3 [expr {$xc - 0.2}] -1.2 [expr {$xc + 0.2}] -0.8
}

# Label the ports, and the latch outputs for probes, on their metal4 tracks
proc tag {net y xs} {
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c m4
}
foreach net {inp inn dcc_ctl vmid vcml} {
    tag $net [dict get $middle_tracks $net] [dict get $extent middle,$net]
}
foreach net {ip in qp qn mp mn} {
    tag $net [dict get $top_tracks $net] [dict get $extent top,$net]
}
tag vss -1.0 $vss_x
tag vdd $yvdd [dict get $extent vdd,vdd]

# Write the views
select top cell
writeall force
gds write qdiv.gds
quit -noprompt
