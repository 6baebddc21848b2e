# hodmix_core layout from the kit's device generators

# sizes, as in cells/hodmix_gm.spice, hodmix_fold.spice and hodmix_quad.spice
set mt_w 8;     set mt_l 0.15;  set mt_nf 4
set at_w 18;    set at_l 0.15;  set at_nf 9
set src_w 560;  set src_l 0.5;  set src_nf 56
set cas_w 120;  set cas_l 0.15; set cas_nf 12
set sw_w 50;    set sw_l 0.15;  set sw_nf 10
set dc_side 30; set dc_count 3
set shunt_side 13
set couple_side 30
set lo_side 22.2
set rt_w 5.73;  set rt_l 7.8;   set rt_count 1
set rba_w 1.41; set rba_l 9.2
set rbl_w 1.41; set rbl_l 11.8

# drawing helpers, in um
proc ongrid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc hline {layer y x1 x2 width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vline {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

proc via1 {x y} { crect m1 $x $y 0.26 0.32; crect m2 $x $y 0.32 0.26; crect via1 $x $y 0.26 0.26 }
proc via2 {x y} { crect m2 $x $y 0.37 0.28; crect m3 $x $y 0.34 0.34; crect via2 $x $y 0.28 0.28 }
proc via3 {x y} { crect m3 $x $y 0.32 0.4; crect m4 $x $y 0.34 0.34; crect via3 $x $y 0.32 0.32 }
proc stack {x y} { via2 $x $y; via3 $x $y; crect m3 $x $y 0.5 0.5 }

proc pin {net layer x y} {
    crect $layer $x $y 0.4 0.4
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
    port make
}

# A device is generated once for each parameter set, then placed by its origin.
proc device {name generator params x y {orient 0}} {
    global generated
    set key "$generator $params"
    if {![info exists generated($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$generator $name {*}[dict merge [sky130::${generator}_defaults] $params]
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box 0um 0um 0um 0um
    getcell $generated($key) $orient child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
}

# Finger geometry as the generator draws it: the contact pitch comes from the
# gate length, stretched to 0.185 um when there are several fingers, and short
# gates take their contacts below and above in turn.
proc pitch {l nf} {
    set half [expr {($nf == 1 ? $l : max($l, 0.185)) / 2.0}]
    expr {2 * (ceil($half / 0.005 - 1e-6) * 0.005 + [dict get $sky130::ruleset gate_to_diffcont])}
}

proc span {l nf} { expr {$nf * [pitch $l $nf] + 0.29} }

proc mos {name type w l nf x y {flip 0}} {
    device $name sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf guard 0] $x $y [expr {$flip ? "h" : 0}]
    set step [expr {($flip ? -1 : 1) * [pitch $l $nf]}]
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + ($k - $nf / 2.0) * $step}]
        if {$k < $nf} { lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $step}] }
    }
    set pad [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : [dict get $sky130::ruleset gate_to_polycont])}]
    set dev [dict create contacts $contacts gates $gates y $y l $l top [expr {$y + $pad}] bottom [expr {$y - $pad}] \
        alternate [expr {$nf > 1 && $l < 0.26}] left [expr {$x - [span $l $nf] / 2.0}] right [expr {$x + [span $l $nf] / 2.0}]]

    # Widen every gate pad outward: a pad left unused is under the m1 area rule.
    for {set k 0} {$k < $nf} {incr k} {
        foreach side {-1 1} {
            if {[dict get $dev alternate] && [pad_side $dev $k 0] != $side} { continue }
            set g [lindex $gates $k]
            rect m1 [expr {$g - 0.145}] [expr {$y + $side * ($pad - 0.115)}] [expr {$g + 0.145}] [expr {$y + $side * ($pad + 0.215)}]
        }
    }
    return $dev
}

# pad of finger k, 1 above the channel and -1 below; a finger with both takes
# the one facing the track
proc pad_side {dev k ytrack} {
    if {[dict get $dev alternate]} { return [expr {$k % 2 ? 1 : -1}] }
    expr {$ytrack > [dict get $dev y] ? 1 : -1}
}
proc pad_y {dev side} { dict get $dev [expr {$side > 0 ? "top" : "bottom"}] }

# source or drain contact k onto a horizontal track
proc tap {dev k ytrack} {
    set x [lindex [dict get $dev contacts] $k]
    via1 $x $ytrack
}

# gate k onto a horizontal track
proc gate {dev k ytrack} {
    set x [lindex [dict get $dev gates] $k]
    set ypad [pad_y $dev [pad_side $dev $k $ytrack]]
    set reach [expr {$ytrack > $ypad ? 0.16 : -0.16}]
    rect m1 [expr {$x - 0.13}] $ypad [expr {$x + 0.13}] [expr {$ytrack + $reach}]
    via1 $x $ytrack
}

# poly strap that joins both fingers of a two-finger unit at one pad
proc strap {dev side} {
    set g [dict get $dev gates]
    set l [dict get $dev l]
    set y [pad_y $dev $side]
    set k [expr {$side > 0 ? 1 : 0}]
    set xs [list [expr {[lindex $g 0] - $l / 2.0}] [expr {[lindex $g 1] + $l / 2.0}] \
        [expr {[lindex $g $k] - 0.165}] [expr {[lindex $g $k] + 0.165}]]
    rect poly [tcl::mathfunc::min {*}$xs] [expr {$y - 0.165}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.165}]
}

# substrate or well tap strip on m1, horizontal or vertical, contacts held
# back from the ends so that strips may cross at corners
proc tapline {kind x1 y1 x2 y2 {inset 0.38}} {
    set horizontal [expr {$y1 == $y2}]
    foreach {layer width grow} [list [expr {$kind eq "p" ? "psd" : "nsd"}] 0.41 0.205 m1 0.23 0.115 \
            li 0.17 [expr {0.08 - $inset}] [expr {$kind eq "p" ? "psc" : "nsc"}] 0.17 -$inset mcon 0.17 -$inset] {
        if {$horizontal} {
            hline $layer $y1 [expr {$x1 - $grow}] [expr {$x2 + $grow}] $width
        } else {
            vline $layer $x1 [expr {$y1 - $grow}] [expr {$y2 + $grow}] $width
        }
    }
}

proc ring {kind x1 y1 x2 y2} {
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2 0.68
    tapline $kind $x2 $y1 $x2 $y2 0.68
}

# MIM geometry of the generator about its origin: sign 1 keeps the
# bottom-plate strip at +x, -1 mirrors it; turn lays an array along x with
# the strip below.
proc mim {name side count x y sign {turn 0}} {
    set orient [expr {$turn ? 90 : ($sign > 0 ? 0 : "h")}]
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side ny $count tconnect 1 bconnect 1] $x $y $orient
    set half [expr {$side / 2.0}]
    if {$turn} {
        return [dict create strip [expr {$y - $half - 0.67}] top [expr {$y + $half + 0.93}]]
    }
    dict create top [expr {$y + $half + 0.2}] plate_bottom [expr {$y - $half + 0.3}] plate_top [expr {$y + $half - 0.3}] \
        strip [expr {$x + $sign * ($half + 0.67)}] margin [expr {$x + $sign * ($half - 0.15)}] \
        inside [expr {$x - $sign * ($half + 0.4)}] outside [expr {$x - $sign * ($half + 2.35)}]
}

proc resistor {name w l x y} {
    device $name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] [list w $w l $l guard 0] $x $y
    set reach [expr {($l - 0.16) / 2.0 + 1.08}]
    dict create top [expr {$y + $reach}] bottom [expr {$y - $reach}]
}

drc off
load hodmix_core

# MGTR row
# Units of one or two fingers, MT and AT of both sides, run in a sequence that
# the right half mirrors, so each device's centroid is the row centre; an odd
# unit count of a device puts its last unit in the middle.
set gm_w [expr {$mt_w / double($mt_nf)}]
if {abs($gm_w - $at_w / double($at_nf)) > 1e-6} { error "MT and AT need one finger width for the shared row" }

proc halves {fingers} {
    set pairs [expr {$fingers / 2}]
    set singles [expr {$fingers % 2}]
    if {$pairs % 2} { incr pairs -1; incr singles 2 }
    list [expr {$pairs / 2}] [expr {$singles / 2}] [expr {$singles % 2}]
}

lassign [halves $mt_nf] mt_pairs mt_singles mt_middle
lassign [halves $at_nf] at_pairs at_singles at_middle
set slots [concat [lrepeat $at_pairs {at 2}] [lrepeat $at_singles {at 1}]]
set mt_slots [concat [lrepeat $mt_pairs {mt 2}] [lrepeat $mt_singles {mt 1}]]
set spread [expr {double([llength $slots] + [llength $mt_slots]) / max(1, [llength $mt_slots])}]
for {set i 0} {$i < [llength $mt_slots]} {incr i} {
    set slots [linsert $slots [expr {int(($i + 0.5) * $spread)}] [lindex $mt_slots $i]]
}

set half {}
set order 0
foreach slot $slots {
    lassign $slot kind nf
    set pair [list [list p $kind $nf] [list n $kind $nf]]
    lappend half {*}[expr {$order ? [lreverse $pair] : $pair}]
    set order [expr {!$order}]
}
set middle {}
if {$mt_middle} { lappend middle {p mt 1} {n mt 1} }
if {$at_middle} { lappend middle {p at 1} {n at 1} }
set units [concat [list {d dummy 2}] $half $middle [lreverse $half] [list {d dummy 2}]]

set ym 0
set unit_space 0.3
set row_width [expr {-$unit_space}]
foreach unit $units {
    set l [expr {[lindex $unit 1] eq "at" ? $at_l : $mt_l}]
    set row_width [expr {$row_width + [span $l [lindex $unit 2]] + $unit_space}]
}
set gm_left [expr {-$row_width / 2.0}]
set gm_right [expr {$row_width / 2.0}]

# tracks: fold nets and vss over the channel, p gates below, n gates above
set track(fold_p) [expr {$ym - $gm_w / 2.0 + 0.4}]
set track(vss) $ym
set track(fold_n) [expr {$ym + $gm_w / 2.0 - 0.4}]
set track(gp) [expr {$ym - $gm_w / 2.0 - 1.0}]
set track(ga_p) [expr {$ym - $gm_w / 2.0 - 1.6}]
set track(gn) [expr {$ym + $gm_w / 2.0 + 1.0}]
set track(ga_n) [expr {$ym + $gm_w / 2.0 + 1.6}]
set gm_ring [expr {$gm_w / 2.0 + 3.4}]

# A two-finger unit has one gate pad on each side; a poly strap at the pad
# facing its gate track joins the other finger to it.
set x $gm_left
set i 0
foreach unit $units {
    lassign $unit side kind nf
    set l [expr {$kind eq "at" ? $at_l : $mt_l}]
    set width [span $l $nf]
    set dev [mos gm$i nfet $gm_w $l $nf [expr {$x + $width / 2.0}] $ym]
    set x [expr {$x + $width + $unit_space}]
    incr i
    if {$side eq "d"} {
        for {set k 0} {$k <= $nf} {incr k} { tap $dev $k $track(vss) }
        strap $dev 1
        vline m1 [lindex [dict get $dev gates] 1] [dict get $dev top] [expr {$ym + $gm_ring}] 0.26
        continue
    }
    for {set k 0} {$k <= $nf} {incr k} {
        tap $dev $k [expr {$k == $nf - 1 ? $track(fold_$side) : $track(vss)}]
    }
    set toward [expr {$side eq "p" ? -1 : 1}]
    if {$nf == 2} { strap $dev $toward }
    gate $dev [expr {$nf == 2 && $toward > 0}] $track([expr {$kind eq "mt" ? "g$side" : "ga_$side"}])
}

set gm_x1 [expr {$gm_left - 0.9}]
set gm_x2 [expr {$gm_right + 0.9}]
foreach net {fold_p fold_n} { hline m2 $track($net) [expr {$gm_left + 0.2}] [expr {$gm_right - 0.2}] 0.4 }
hline m2 $track(vss) $gm_x1 $gm_x2 0.4
foreach x [list $gm_x1 $gm_x2] { via1 $x $track(vss) }
ring p $gm_x1 [expr {$ym - $gm_ring}] $gm_x2 [expr {$ym + $gm_ring}]

# quad
# One diffusion for each fold node: its two switches alternate finger by
# finger around shared fold contacts, IF contacts alternate between ifp and
# ifn, and the n group mirrors the p group with the IF nets exchanged.
set sw_fw [expr {$sw_w / double($sw_nf)}]
set sw_fingers [expr {2 * $sw_nf}]
set yq [expr {$ym + $gm_ring + 7.1}]
set xq [expr {1.0 + [span $sw_l $sw_fingers] / 2.0}]
set track(ifp) [expr {$yq - $sw_fw / 2.0 + 0.9}]
set track(fold_q) $yq
set track(ifn) [expr {$yq + $sw_fw / 2.0 - 0.9}]
set track(gate_p_low) [expr {$yq - $sw_fw / 2.0 - 1.0}]
set track(gate_n_low) [expr {$yq - $sw_fw / 2.0 - 1.6}]
set track(gate_n_high) [expr {$yq + $sw_fw / 2.0 + 1.0}]
set track(gate_p_high) [expr {$yq + $sw_fw / 2.0 + 1.6}]

foreach side {p n} sign {-1 1} {
    set dev [mos sw_$side pfet $sw_fw $sw_l $sw_fingers [expr {$sign * $xq}] $yq [expr {$sign > 0}]]
    set outputs [expr {$side eq "p" ? {ifp ifn} : {ifn ifp}}]
    for {set k 0} {$k <= $sw_fingers} {incr k} {
        tap $dev $k $track([expr {$k % 2 ? "fold_q" : [lindex $outputs [expr {($k / 2) % 2}]]}])
    }
    for {set k 0} {$k < $sw_fingers} {incr k} {
        set output [lindex $outputs [expr {(($k + $k % 2) / 2) % 2}]]
        set net [expr {($output eq "ifp") == ($side eq "p") ? "gate_p" : "gate_n"}]
        set level [expr {[pad_side $dev $k 0] > 0 ? "high" : "low"}]
        gate $dev $k $track(${net}_$level)
    }
    hline m2 $track(fold_q) [expr {[dict get $dev left] + 0.1}] [expr {[dict get $dev right] - 0.1}] 0.5
    set quad($side) $dev
}
set quad_left [expr {[dict get $quad(p) left] - 0.6}]
set quad_right [expr {[dict get $quad(n) right] + 0.6}]
foreach net {ifp ifn} { hline m2 $track($net) $quad_left $quad_right 0.4 }
foreach net {gate_p_low gate_n_low gate_n_high gate_p_high} {
    hline m2 $track($net) [expr {$quad_left - 1.2}] [expr {$quad_right + 1.2}] 0.3
}
foreach net {gate_p gate_n} x [list [expr {$quad_left - 0.9}] [expr {$quad_right + 0.9}]] {
    vline m3 $x $track(${net}_low) $track(${net}_high) 0.4
    via2 $x $track(${net}_low)
    via2 $x $track(${net}_high)
    box [ongrid $x]um [ongrid $track(${net}_low)]um [ongrid $x]um [ongrid $track(${net}_low)]um
    label $net c m3
}

# cascodes over their quad group
set cas_fw [expr {$cas_w / double($cas_nf)}]
set yc [expr {$track(gate_p_high) + $cas_fw / 2.0 + 1.3}]
set track(fold_c) [expr {$yc - $cas_fw / 2.0 + 1.0}]
set track(src_c) [expr {$yc + $cas_fw / 2.0 - 1.0}]
set track(vbc) [expr {$yc + $cas_fw / 2.0 + 1.0}]
foreach side {p n} sign {-1 1} {
    set dev [mos cas_$side pfet $cas_fw $cas_l $cas_nf [expr {$sign * $xq}] $yc [expr {$sign > 0}]]
    for {set k 0} {$k <= $cas_nf} {incr k} { tap $dev $k $track([expr {$k % 2 ? "fold_c" : "src_c"}]) }
    set contacts [dict get $dev contacts]
    set ends [list [expr {[lindex $contacts 0] + $sign * 0.42}] [expr {[lindex $contacts end] - $sign * 0.42}]]
    foreach y [list [dict get $dev top] [dict get $dev bottom]] { hline m1 $y {*}$ends 0.23 }
    foreach x $ends { vline m1 $x [dict get $dev bottom] [dict get $dev top] 0.26 }
    vline m1 [expr {$sign * $xq}] [dict get $dev top] [expr {$track(vbc) + 0.16}] 0.26
    via1 [expr {$sign * $xq}] $track(vbc)
    foreach net {fold_c src_c} { hline m2 $track($net) [expr {[dict get $dev left] + 0.1}] [expr {[dict get $dev right] - 0.1}] 0.6 }
}

# fold sources
# One diffusion: drains of src_p and src_n in an ABBA order that the right
# half mirrors, sources on vdd, a dummy finger at each end.
proc source_side {j count} {
    set mirrored [expr {$j >= $count / 2}]
    if {$mirrored} { set j [expr {$count - 1 - $j}] }
    set p [expr {$j % 4 == 0 || $j % 4 == 3}]
    if {$mirrored && $count % 4} { set p [expr {!$p}] }
    expr {$p ? "p" : "n"}
}

set src_fw [expr {$src_w / double($src_nf)}]
set src_fingers [expr {2 * $src_nf + 2}]
set ys [expr {$track(vbc) + $src_fw / 2.0 + 1.2}]
set track(vdd) [expr {$ys + $src_fw / 2.0 - 1.0}]
set track(src_p) [expr {$ys - 0.5}]
set track(src_n) [expr {$ys - $src_fw / 2.0 + 1.0}]
set track(vbp) [expr {$ys + $src_fw / 2.0 + 1.0}]
set src [mos src pfet $src_fw $src_l $src_fingers 0 $ys]
for {set k 0} {$k <= $src_fingers} {incr k} {
    if {$k % 2 || $k == 0 || $k == $src_fingers} {
        tap $src $k $track(vdd)
    } else {
        tap $src $k $track(src_[source_side [expr {$k / 2 - 1}] $src_nf])
    }
}
set contacts [dict get $src contacts]
set gates [dict get $src gates]
set pad_top [dict get $src top]
hline m1 $pad_top [expr {[lindex $gates 1] - 0.23}] [expr {[lindex $gates end-1] + 0.23}] 0.23
foreach k [list 0 $src_fingers] g [list [lindex $gates 0] [lindex $gates end]] {
    vline m1 [lindex $contacts $k] $ys [expr {$pad_top + 0.115}] 0.23
    hline m1 $pad_top [lindex $contacts $k] $g 0.23
}
set x [lindex $gates [expr {$src_fingers / 2}]]
vline m1 $x $pad_top [expr {$track(vbp) + 0.16}] 0.26
via1 $x $track(vbp)
foreach net {vdd src_p src_n} width {1.0 0.6 0.6} {
    hline m2 $track($net) [expr {[dict get $src left] + 0.1}] [expr {[dict get $src right] - 0.1}] $width
}

# fold source drains labelled as the schematic names them, for bench probes
foreach net {src_p src_n} {
    box 0um [ongrid $track($net)]um 0um [ongrid $track($net)]um
    label $net c m2
}

# fold and source verticals
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $xq}]
    vline m3 $x [expr {$track(fold_$side) - 0.3}] [expr {$track(fold_c) + 0.3}] 0.8
    foreach y [list $track(fold_$side) $track(fold_q) $track(fold_c)] { via2 $x $y }
    vline m3 $x [expr {$track(src_c) - 0.3}] [expr {$track(src_$side) + 0.3}] 0.8
    foreach y [list $track(src_c) $track(src_$side)] { via2 $x $y }
}

# well and its vdd ring
set pmos_half [expr {max([dict get $src right], $quad_right + 1.2) + 1.2}]
set well_bottom [expr {$track(gate_n_low) - 1.2}]
set well_top [expr {$track(vbp) + 1.2}]
rect nwell [expr {-$pmos_half - 0.6}] [expr {$well_bottom - 0.6}] [expr {$pmos_half + 0.6}] [expr {$well_top + 0.6}]
ring n -$pmos_half $well_bottom $pmos_half $well_top
hline m2 $track(vdd) -$pmos_half $pmos_half 1.0
foreach x [list -$pmos_half $pmos_half] { via1 $x $track(vdd) }
foreach net {vbc vbp} { hline m2 $track($net) [expr {-$pmos_half - 2.0}] [expr {$pmos_half + 2.0}] 0.4 }

# n-tap spine up the middle: latch-up rules want every p-diffusion within 15 um of a tap
tapline n 0 $well_bottom 0 [expr {$ys - $src_fw / 2.0 - 0.9}] 0.68

# passives, mirrored about the centre
set track(vbm) [expr {$ym - $gm_ring - 2.0}]
set track(vba) [expr {$ym - $gm_ring - 3.1}]
set floor [expr {$track(vba) - 0.5}]
set column [expr {max($pmos_half, $gm_x2) + 0.6}]
set top [expr {$well_top + 0.6}]
set outer 0

set y_lo [expr {$track(gate_n_low) + $lo_side / 2.0 - 1.0}]
foreach side {p n} sign {-1 1} {
    # LO coupling and gate return
    set lo [mim xcc_q$side $lo_side 1 [expr {$sign * ($column + 1.5 + $lo_side / 2.0 + 0.93)}] $y_lo [expr {-$sign}]]
    set gate_y $track(gate_${side}_low)
    set x_stack [dict get $lo outside]
    set x_rb [expr {$x_stack + $sign * 2.0}]
    hline m2 $gate_y [expr {$sign * ($quad_right + 1.2)}] $x_rb 0.3
    hline m4 $gate_y [dict get $lo inside] $x_stack 0.6
    stack $x_stack $gate_y
    set rb [resistor xrb_q$side $rbl_w $rbl_l $x_rb [expr {$gate_y + ($rbl_l - 0.16) / 2.0 + 1.08}]]
    via1 $x_rb $gate_y
    pin vbl$side m1 $x_rb [dict get $rb top]
    pin lo_$side m4 [dict get $lo strip] $y_lo
    set top [expr {max($top, [dict get $lo top], [dict get $rb top] + 1.2)}]

    # gm resistors: AT gate bias to vba, terminations to vbm
    set specs [list [list xrb_$side $rba_w $rba_l ga_$side vba]]
    for {set i 1} {$i <= $rt_count} {incr i} { lappend specs [list xrt_$side$i $rt_w $rt_l g$side vbm] }
    set x [expr {$sign * ($column + 0.7)}]
    foreach spec $specs {
        lassign $spec name w l net rail
        set x [expr {$x + $sign * ($w / 2.0 + 0.8)}]
        set r [resistor $name $w $l $x [expr {$track($net) - ($l - 0.16) / 2.0 - 1.08}]]
        via1 $x $track($net)
        vline m1 $x [dict get $r bottom] $track($rail) 0.3
        via1 $x $track($rail)
        set rail_end($rail$side) $x
        set floor [expr {min($floor, [dict get $r bottom] - 1.6)}]
        set x [expr {$x + $sign * ($w / 2.0)}]
    }

    # AT coupling and shunt, top plates joined on m4
    set x_cc [expr {$x_rb + $sign * ($rbl_w / 2.0 + 1.5 + $couple_side / 2.0 + 0.93)}]
    set cc [mim xcc_$side $couple_side 1 $x_cc [expr {$floor + $couple_side / 2.0 + 0.2}] [expr {-$sign}]]
    set y_sh [expr {[dict get $cc top] + 1.5 + $shunt_side / 2.0 + 0.2}]
    set sh [mim xcsh_$side $shunt_side 1 $x_cc $y_sh $sign]
    vline m4 $x_cc [expr {[dict get $cc plate_top] - 0.3}] [expr {[dict get $sh plate_bottom] + 0.3}] 1.0
    set x_gp [dict get $cc outside]
    hline m4 $track(g$side) [dict get $cc inside] $x_gp 0.6
    stack $x_gp $track(g$side)
    hline m2 $track(g$side) $x_gp [expr {-$sign * $gm_right}] 0.3
    via2 [dict get $cc margin] $track(ga_$side)
    hline m2 $track(ga_$side) [dict get $cc margin] [expr {-$sign * $gm_right}] 0.3
    via2 [dict get $sh margin] $y_sh
    set shunt($side) [list [dict get $sh margin] $y_sh $x_cc [dict get $sh plate_top]]
    set top [expr {max($top, [dict get $sh top])}]
    set outer [expr {max($outer, abs($x_gp) + 0.6)}]
}
foreach rail {vbm vba} {
    hline m2 $track($rail) $rail_end(${rail}p) $rail_end(${rail}n) 0.3
    pin $rail m2 0 $track($rail)
}

# DC block arrays along the top, bottom plates to the shunt tops
set dc_y [expr {$top + 1.5 + $dc_side / 2.0 + 0.93}]
set dc_half [expr {$dc_count * ($dc_side + 1.6) / 2.0}]
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * (0.8 + $dc_half)}]
    set dc [mim xcdc_$side $dc_side $dc_count $x $dc_y 1 1]
    lassign $shunt($side) x_margin y_sh x_sh sh_top
    vline m4 $x_sh [expr {$sh_top - 0.3}] [expr {[dict get $dc strip] + 0.2}] 1.0
    pin rf$side m4 $x $dc_y
    set outer [expr {max($outer, 0.8 + 2 * $dc_half + 0.3)}]
    set dc_top [dict get $dc top]
}

# outer substrate ring, row ring and shunt plates tied to it
set ring_x [expr {$outer + 1.5}]
set ring_bottom [expr {$floor - 1.5}]
set ring_top [expr {$dc_top + 1.5}]
ring p -$ring_x $ring_bottom $ring_x $ring_top
foreach side {p n} sign {-1 1} {
    hline m1 $ym [expr {$sign * $gm_x2}] [expr {$sign * $ring_x}] 0.8
    lassign $shunt($side) x_margin y_sh
    hline m2 $y_sh $x_margin [expr {$sign * $ring_x}] 0.4
    via1 [expr {$sign * $ring_x}] $y_sh
}

# ports
pin vss m1 0 $ring_bottom
pin vdd m1 0 $well_top
pin ifp m2 [expr {$quad_left + 0.3}] $track(ifp)
pin ifn m2 [expr {$quad_right - 0.3}] $track(ifn)
pin vbc m2 [expr {-$pmos_half - 1.7}] $track(vbc)
pin vbp m2 [expr {-$pmos_half - 1.7}] $track(vbp)

select top cell
file mkdir build/gds
gds write build/gds/hodmix_core.gds
quit -noprompt
