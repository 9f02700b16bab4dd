drc off
snap internal
load demod

# HELPERS
proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via pads are long along the wire they join: metal2 and metal4 run vertically, metal3
# horizontally. Metal1 takes the size given, since a pad on a narrow device must stay
# clear of its gate contact.
proc via {n x y {below {0.3 0.5}}} {
    set sizes {1 {0.3 0.5} 2 {0.3 0.5} 3 {0.5 0.3} 4 {0.3 0.5} 5 {0.6 0.6}}
    set above [expr {$n + 1}]
    if {$n > 1} { set below [dict get $sizes $n] }
    pad metal$n $x $y {*}$below
    pad metal$above $x $y {*}[dict get $sizes $above]
    pad via$n $x $y 0.26 0.26
}

proc place {name kind x y args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Three metal3 buses: above the transistor row (drains and sources), below it (gates and
# well taps) and above that again for the passives. x1 and o1 run between supply tracks,
# away from the logic nets.
set nets(upper) {vldo x1 vss o1 tail hyst ib o2 notch mid dout pre avg ptap}
set nets(lower) {vldo x1 vss o1 ib tail avg filt o2 notch rst_n pre dout}
set nets(global) {vss avg div2 filt ptap peak env ac vldo pre}
set base(upper) 4.0
set base(lower) -6.0
set base(global) 19.0
set pitch(upper) 1.0
set pitch(lower) -1.0
set pitch(global) 1.2

proc track {bus net} {
    global nets base pitch
    set index [lsearch -exact $nets($bus) $net]
    if {$index < 0} { error "no $net on the $bus bus" }
    return [expr {$base($bus) + $index * $pitch($bus)}]
}

proc reach {bus net x} {
    global span
    if {![info exists span($bus,$net)]} { set span($bus,$net) [list $x $x] }
    lassign $span($bus,$net) low high
    set span($bus,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc drop {net x y bus {below {0.3 0.5}}} {
    set end [track $bus $net]
    via 1 $x $y $below
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    via 2 $x $end
    reach $bus $net $x
}

proc column {net x args} {
    set ends {}
    foreach bus $args {
        set y [track $bus $net]
        lappend ends $y
        via 3 $x $y
        reach $bus $net $x
    }
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ends]
}

# One generator call; strips and gates list the nets from left to right. Drains and
# sources leave upwards, gates from their lower contact downwards.
proc mos {name kind w l nf x strips gates} {
    set step [expr {$l + 0.38}]
    place $name $kind $x 0 w $w l $l nf $nf guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    # A strip whose net starts with an underscore joins two fingers in series and stays unrouted.
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {[string index $net 0] eq "_"} { continue }
        drop $net [expr {$x + ($k - $nf / 2.0) * $step}] 0.095 upper {0.26 0.3}
    }
    # Without a top gate contact the generator centres the device 0.095 um above the origin.
    set y [expr {-($w / 2.0 + 0.125)}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $step}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $step}]
    if {[llength [lsort -unique $gates]] == 1} {
        rect metal1 [expr {$first - 0.1}] [expr {$y - 0.08}] [expr {$last + 0.1}] [expr {$y + 0.08}]
        set middle [expr {$x + (int($nf / 2) + 0.5 - $nf / 2.0) * $step}]
        rect metal1 [expr {$middle - 0.08}] [expr {$y - 0.55}] [expr {$middle + 0.08}] $y
        drop [lindex $gates 0] $middle [expr {$y - 0.55}] lower
    } else {
        # Neighbouring gate vias are staggered, as 0.58 um is below the metal2 pitch.
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $step}]
            set gy [expr {$y - 0.55 - 0.6 * ($k % 2)}]
            rect metal1 [expr {$gx - 0.08}] $gy [expr {$gx + 0.08}] $y
            drop [lindex $gates $k] $gx $gy lower
        }
    }
}

# Place a row of devices left to right from the cursor and return its extent.
proc row {devices} {
    global cursor
    set start $cursor
    foreach device $devices {
        lassign $device name kind w l nf strips gates
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.5}]
        mos $name $kind $w $l $nf [expr {$cursor + $half}] $strips $gates
        set cursor [expr {$cursor + 2 * $half + 0.6}]
    }
    return [list $start [expr {$cursor - 0.6}]]
}

# Well tap stripe under a group, tied at both ends to its net on the lower bus.
proc taps {net diffusion contact x1 x2} {
    rect $diffusion $x1 -4.7 $x2 -3.7
    rect $contact [expr {$x1 + 0.25}] -4.45 [expr {$x2 - 0.25}] -3.95
    rect metal1 [expr {$x1 + 0.15}] -4.45 [expr {$x2 - 0.15}] -3.95
    drop $net [expr {$x1 + 0.5}] -4.2 lower
    drop $net [expr {$x2 - 0.5}] -4.2 lower
}

proc repeat {net count} { return [lrepeat $count $net] }
proc alternate {even odd nf} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $odd : $even}] }
    return $strips
}

# K MIRROR AND PMOS SWITCHES
# XMt is split around XMb and XMh so the three share one centroid; every finger is 1.8/2 but
# XMh's, which is 0.9/2.
# XMl sits at the end nearest the output stage. Dummies (D...) have every terminal on one
# net. XMsa and XMsb share their source diffusion.
set cursor 0.0
set group [row [list \
    [list DK1 sg13_lv_pmos 1.8 2 1 {vldo vldo} {vldo}] \
    [list XMt_a sg13_lv_pmos 1.8 2 3 [alternate tail vldo 3] [repeat ib 3]] \
    [list XMb sg13_lv_pmos 1.8 2 2 [alternate ib vldo 2] [repeat ib 2]] \
    [list XMh sg13_lv_pmos 0.9 2 1 [alternate hyst vldo 1] [repeat ib 1]] \
    [list XMt_b sg13_lv_pmos 1.8 2 3 [alternate tail vldo 3] [repeat ib 3]] \
    [list XMl sg13_lv_pmos 1.8 2 2 [alternate o2 vldo 2] [repeat ib 2]] \
    [list DK2 sg13_lv_pmos 1.8 2 1 {vldo vldo} {vldo}] \
    [list XMsab sg13_lv_pmos 0.5 0.5 2 {x1 hyst o1} {notch o2}] \
    [list XMip sg13_lv_pmos 1 0.2 1 {notch vldo} {o2}] \
    [list XMop sg13_lv_pmos 1 0.2 2 {dout vldo dout} {notch rst_n}] \
    [list XMrp sg13_lv_pmos 0.5 0.5 1 {pre vldo} {rst_n}]]]
lassign $group left right
rect nwell [expr {$left - 0.8}] -5.0 [expr {$right + 0.8}] 2.0
taps vldo nsd nsc [expr {$left - 0.3}] [expr {$right + 0.3}]

# NMOS OF THE OUTPUT STAGE AND PRECHARGE SWITCH
# Next to XMl, so o2 stays short: XMl pulls it up with only 200 nA. XMsw and XMfz share their
# middle diffusion.
set cursor [expr {$cursor + 4.0}]
set group [row [list \
    [list XMn sg13_lv_nmos 2 0.3 1 {o2 vss} {o1}] \
    [list XMin sg13_lv_nmos 0.5 0.2 1 {notch vss} {o2}] \
    [list XMon sg13_lv_nmos 1 0.2 2 {dout mid vss} {notch rst_n}] \
    [list XMsw sg13_lv_nmos 0.5 1 2 {avg _sw ptap} {pre dout}]]]
lassign $group left right
taps vss psd psc [expr {$left - 0.3}] [expr {$right + 0.3}]

# INPUT PAIR
# ABBA on one diffusion: XM1 takes the outer gates, XM2 the inner ones, tail in between.
# The gap is 1.1 um over the usual 4 um, what XMfz's finger left of a reset inverter's place, which
# keeps every later group and riser at its x.
set cursor [expr {$cursor + 5.1}]
set group [row [list \
    [list DP1 sg13_lv_pmos 3 3 1 {tail tail} {tail}] \
    [list XM12 sg13_lv_pmos 3 3 4 {x1 tail o1 tail x1} {avg filt filt avg}] \
    [list DP2 sg13_lv_pmos 3 3 1 {tail tail} {tail}]]]
lassign $group left right
rect nwell [expr {$left - 0.8}] -5.0 [expr {$right + 0.8}] 3.0
taps tail nsd nsc [expr {$left - 0.3}] [expr {$right + 0.3}]

# MIRROR LOAD
# XM3 on the outer gates, XM4 on the inner ones, the same ABBA as the pair above.
set cursor [expr {$cursor + 4.0}]
set group [row [list \
    [list DN1 sg13_lv_nmos 1.5 5 1 {vss vss} {vss}] \
    [list XM34 sg13_lv_nmos 1.5 5 4 {x1 vss o1 vss x1} {x1 x1 x1 x1}] \
    [list DN2 sg13_lv_nmos 1.5 5 1 {vss vss} {vss}]]]
lassign $group left right
taps vss psd psc [expr {$left - 0.3}] [expr {$right + 0.3}]

# RISERS
# Each net that is on two buses changes bus in metal4 where its pins overlap.
foreach {net x buses} {
    vldo 30.3 {lower upper global}
    ib 15.6 {lower upper}
    o2 46.9 {lower upper}
    notch 50.9 {lower upper}
    o1 58.4 {lower upper}
    pre 66.4 {lower upper global}
    ptap 67.9 {upper global}
    avg 69.9 {lower upper global}
    filt 85.9 {lower global}
    tail 92.9 {lower upper}
    vss 102.9 {lower upper global}
    x1 124.4 {lower upper}
    dout 54.9 {lower upper}
} {
    column $net $x {*}$buses
}

# RESISTORS
# Segments stand at a 0.98 um pitch with their lower heads on y0 and are joined into
# meanders in metal1. LVS adds up the segments of a chain.
proc resistor {name x0 y0 first count l} {
    set middle [expr {$x0 + ($first + ($count - 1) / 2.0) * 0.98}]
    place $name rhigh $middle [expr {$y0 + $l / 2.0 + 0.28}] w 0.5 l $l nx $count \
        bar 0 guard 0 vias 0 doports 0
}

proc head {x0 y0 slot end l} {
    set x [expr {$x0 + $slot * 0.98}]
    set y [expr {$end eq "top" ? $y0 + $l + 0.56 : $y0}]
    return [list $x $y]
}

proc link {x0 y0 from to end l} {
    lassign [head $x0 $y0 $from $end $l] xa y
    lassign [head $x0 $y0 $to $end $l] xb y
    rect metal1 [expr {$xa - 0.23}] [expr {$y - 0.15}] [expr {$xb + 0.23}] [expr {$y + 0.15}]
}

proc meander {x0 y0 first count l} {
    for {set k 0} {$k < $count - 1} {incr k} {
        link $x0 $y0 [expr {$first + $k}] [expr {$first + $k + 1}] [expr {$k % 2 ? "bottom" : "top"}] $l
    }
}

proc terminal {net x0 y0 slot l {end bottom}} {
    lassign [head $x0 $y0 $slot $end $l] x y
    drop $net $x $y global
}

set y0 29.0

# AVERAGING RESISTOR
# At the far left with XCavg, away from the doubler.
set x0 0.0
resistor XRavg $x0 $y0 0 90 150
meander $x0 $y0 0 90 150
terminal div2 $x0 $y0 0 150
terminal avg $x0 $y0 89 150

# PEAK-HOLD DIVIDER
set x0 233.0
resistor XRp1 $x0 $y0 0 8 139.9
resistor XRp2 $x0 $y0 8 2 162.5
meander $x0 $y0 0 8 139.9
link $x0 $y0 7 8 bottom 139.9
link $x0 $y0 8 9 top 162.5
terminal peak $x0 $y0 0 139.9
terminal ptap $x0 $y0 7 139.9
terminal vss $x0 $y0 9 162.5

# DIVIDER AND FILTER ARRAY
# Slots: XRa 0-6, XRb 7, XRf 8, XRc 10-11, with a dummy tied to vss at each end and in slot 9.
# XRb is a shorter segment on y0, and metal1 runs up from its top head to div1, the top link of
# slots 6 to 8. XRc's two segments stand taller than the rest. div2 reaches the global bus from
# slots 7 and 10.
set x0 247.0
resistor DR1 $x0 $y0 -1 1 16.9
resistor DR2 $x0 $y0 12 1 16.9
resistor DR3 $x0 $y0 9 1 16.9
foreach slot {-1 9 12} {
    terminal vss $x0 $y0 $slot 16.9
    terminal vss $x0 $y0 $slot 16.9 top
}
resistor XRa $x0 $y0 0 7 16.93
resistor XRb $x0 $y0 7 1 9.64
resistor XRf $x0 $y0 8 1 17
resistor XRc $x0 $y0 10 2 20.55
meander $x0 $y0 0 7 16.93
rect metal1 [expr {$x0 + 6 * 0.98 - 0.23}] [expr {$y0 + 16.9 + 0.41}] [expr {$x0 + 8 * 0.98 + 0.23}] [expr {$y0 + 17 + 0.71}]
lassign [head $x0 $y0 7 top 9.64] x7 y7
rect metal1 [expr {$x7 - 0.15}] [expr {$y7 - 0.15}] [expr {$x7 + 0.15}] [expr {$y0 + 17 + 0.71}]
link $x0 $y0 10 11 top 20.55
terminal env $x0 $y0 0 16.93
terminal div2 $x0 $y0 7 9.64
terminal filt $x0 $y0 8 17
terminal div2 $x0 $y0 10 20.55
terminal vss $x0 $y0 11 20.55

# CAPACITORS
# Units of at most 30 um. The bottom plate is one metal5 sheet. A TopMetal1 strip below
# the array joins the top plates through tabs and lands on a metal5 island for the way
# down; it stays 1.8 um below the plates, as TopMetal1 notches must be 1.64 um.
proc capacitor {name x y w count top bottom} {
    place $name cap_cmim $x $y w $w l $w nx $count ny $count doports 0
    set step [expr {$w + 1.8}]
    if {$count > 1} {
        set high [expr {$count * $step / 2.0}]
        set wide [expr {$high - 0.3}]
        set plate [expr {$y - $high + 1.1}]
    } else {
        set high [expr {$w / 2.0 + 0.6}]
        set wide $high
        set plate [expr {$y - $w / 2.0 + 0.2}]
    }
    rect metal5 [expr {$x - $wide}] [expr {$y - $high}] [expr {$x + $wide}] [expr {$y + $high}]
    set strip [expr {$plate - 1.8}]
    for {set k 0} {$k < $count} {incr k} {
        set tab [expr {$x + ($k - ($count - 1) / 2.0) * $step}]
        rect m6 [expr {$tab - 0.82}] $strip [expr {$tab + 0.82}] $plate
    }
    set outer [expr {($count - 1) * $step / 2.0 + 0.82}]
    rect m6 [expr {$x - $outer}] [expr {$strip - 3.5}] [expr {$x + $outer}] $strip
    set island [expr {$x - ($count - 1) * $step / 2.0}]
    set low [expr {$strip - 1.75}]
    if {$top ne ""} {
        rect metal5 [expr {$island - 0.6}] [expr {$low - 0.6}] [expr {$island + 0.6}] [expr {$low + 0.6}]
        rect via5 [expr {$island - 0.31}] [expr {$low - 0.31}] [expr {$island + 0.31}] [expr {$low + 0.31}]
        via 4 $island $low
        column $top $island global
        rect metal4 [expr {$island - 0.15}] [track global $top] [expr {$island + 0.15}] $low
    }
    set corner [expr {$x + $wide - 0.6}]
    via 4 $corner [expr {$y - $high + 0.6}]
    column $bottom $corner global
    rect metal4 [expr {$corner - 0.15}] [track global $bottom] [expr {$corner + 0.15}] [expr {$y - $high + 0.6}]
}

capacitor XCavg 115.0 [expr {$y0 + 27.5}] 20.4 2 avg vss
capacitor XCpk 185.0 [expr {$y0 + 49.0}] 27.2 3 peak vss

# PRECHARGE TIMER
# XRt in 88 short segments above XCpk, and XCt above XCavg, both away from the doubler. pre
# reaches the transistors on the global bus's top track.
set yt 124.0
resistor XRt 142.0 $yt 0 88 52.25
meander 142.0 $yt 0 88 52.25
terminal pre 142.0 $yt 0 52.25
terminal vss 142.0 $yt 87 52.25
capacitor XCt 117.0 107.0 20.4 2 pre vss

# ENVELOPE DOUBLER
# Inside its own substrate ring so the carrier stays out of the averaging and bias nodes.
set ring {262.0 29.0 300.0 66.0}
lassign $ring rx1 ry1 rx2 ry2
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 [expr {$ry1 + 1}] $rx1 [expr {$ry2 - 1}] $rx2 $ry2 \
        $rx1 $ry1 [expr {$rx1 + 1}] $ry2 [expr {$rx2 - 1}] $ry1 $rx2 $ry2] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
drop vss [expr {$rx1 + 2.0}] [expr {$ry1 + 0.5}] global

capacitor XCc 272.0 42.0 7.3 1 {} ac
capacitor XCa 270.0 60.0 7.0 1 ac vss
capacitor XCe 280.0 42.0 3.2 1 env vss

# Diodes: drain and gate of each, and the well of a PMOS, are joined in metal1 beside the
# device. The NMOS body is the substrate.
proc diode {name kind w l x y tied anode} {
    set guard [expr {$kind eq "sg13_hv_pmos"}]
    place $name $kind $x $y w $w l $l guard $guard viasrc 0 viadrn 0 viagate 0 doports 0
    set half [expr {($l + 0.38) / 2.0}]
    set contact [expr {$l / 2.0 - 0.02}]
    set gate [expr {$w / 2.0 + 0.22}]
    set ring [expr {$y - $w / 2.0 - 0.59}]
    set left [expr {$guard ? $x - 0.98 : $x - $half - 0.13}]
    set low [expr {$guard ? $ring - 0.08 : $y - $gate - 0.08}]
    rect metal1 $left $low $x [expr {$y - $w / 2.0 + 0.1}]
    set high [expr {$guard ? $y + $w / 2.0 + 0.67 : $y + $gate + 0.25}]
    rect metal1 [expr {$x - $contact}] [expr {$y + $gate - 0.08}] [expr {$x + $contact}] $high
    drop $anode [expr {$x + $half}] $y global {0.32 0.3}
    if {$guard} {
        drop $tied [expr {$x - 0.75}] [expr {$ring + 0.1}] global {0.3 0.3}
    } else {
        drop $tied [expr {$x - $half}] $y global {0.26 0.3}
    }
}
diode XD1 sg13_hv_nmos 2 0.45 284.5 36.0 vldo ac

# ISOLATED P-WELL OF XD1
# ac swings below ground while VLDO is down, so XD1 sits in a deep n-well tub whose ring is on
# VLDO. The kit's generator draws the tub and its ring around the box; its ring overlaps the tub by
# 0.37 um, and the kit asks 0.62 um of n-well there. The p-well's tap reaches VSS through XRw, a
# short rhigh outside the tub, so the p-well stays a net of its own.
box 282.2um 32.2um 286.8um 40.0um
sg13g2::deep_nwell_draw
foreach {x1 y1 x2 y2} {282.2 32.2 282.9 40.0 286.1 32.2 286.8 40.0 282.2 32.2 286.8 32.9 282.2 39.3 286.8 40.0} {
    rect nwell $x1 $y1 $x2 $y2
}
drop vldo 282.17 36.0 global {0.26 0.3}
rect psd 283.45 33.45 285.55 33.85
rect psc 283.6 33.54 285.4 33.76
rect metal1 283.4 33.5 285.55 33.8
resistor XRw 280.0 34.0 0 1 2
via 1 283.55 33.65
rect metal2 283.45 33.55 283.65 37.0
rect metal2 279.9 36.8 283.65 37.0
via 1 280.0 36.56
rect metal2 279.9 36.56 280.1 37.0
terminal vss 280.0 34.0 0 2
diode XD2 sg13_hv_pmos 2 0.4 291.5 36.0 env ac
diode XD3 sg13_hv_pmos 0.4 0.4 296.5 36.0 peak ac

# BUSES
foreach key [array names span] {
    lassign [split $key ,] bus net
    lassign $span($key) low high
    set y [track $bus $net]
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
}

# PORTS
# Each label sits at the left end of its own track.
foreach {net bus} {vldo lower ib lower rst_n lower dout upper vss lower} {
    set y [track $bus $net]
    set x [lindex $span($bus,$net) 0]
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
}
box 271.5um 41.5um 272.5um 42.5um
label rf c m6

select top cell
gds write build/layout/demod_magic.gds
quit -noprompt
