# ------------------------------------------------------------------
#  pa_core.tcl   drawn core of the class-E stage
# ------------------------------------------------------------------

# ------------------------------------------------------------------
#  Sizes from the schematics (um)
# ------------------------------------------------------------------

# final driver, total width and fingers of each device
set drv1_n_w     145
set drv1_n_nf    29
set drv1_p_w     275
set drv1_p_nf    55
set drv2_n_w     155
set drv2_n_nf    31
set drv2_p_w     400
set drv2_p_nf    80
set lv_l         0.13

# switch: sg13_lv fingers, sg13_hv instances of hv_w each
set lv_w         600
set lv_nf        120
set hv_count     14
set hv_w         79.74
set hv_nf        18
set hv_l         0.45

# divider units above and below the cascode tap, MIM units
set div_above    1
set div_below    4
set div_w        4
set div_l        25.4
set mim_count    20
set mim_side     57.68

# vdd_drv decoupling, MIM units at the kit's area limit
set decap_count  11
set decap_side   75

# ------------------------------------------------------------------
#  Floorplan (um)
# ------------------------------------------------------------------

set lv_parts      4
set mim_columns   10
set decap_columns 11
set gap           1.2
set clear         0.8
set riser_w       2
set vdd_h         5
set out_h         5
set vss_h         8
set mid_h         6
set drain_h       10
set tower_h       2.5

# Generator geometry: contact centre beyond the gate, gate contact row
# and guard ring beyond the channel, rppd contact row beyond the body.
set contact_off  0.19
set bar_off      0.22
set ring_off     0.67
set pad_off      0.24

# ------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Metals go over the whole box and cuts 0.1 um inside it, which gives
# a corner cut its end-cap enclosure. TopVia1 needs 0.42 um of
# TopMetal1 around it.
proc stack {layers x1 y1 x2 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
    foreach layer $layers {
        foreach metal [expr {[dict exists $metals $layer] ? [dict get $metals $layer] : $layer}] {
            rect $metal $x1 $y1 $x2 $y2
        }
    }
    foreach layer $layers {
        if {![dict exists $metals $layer]} continue
        set inset [expr {$layer eq "via5" ? 0.35 : 0.1}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# A wide strap over empty ground is drawn as strips of at most 30 um,
# 3 um apart, because wider metal off a MIM needs slits.
proc strips {layers x1 y1 x2 y2} {
    set count [expr {int(ceil(($x2 - $x1 + 3.0) / 33.0))}]
    set width [expr {($x2 - $x1 - 3.0 * ($count - 1)) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + $i * ($width + 3.0)}]
        stack $layers $x $y1 [expr {$x + $width}] $y2
    }
}

# Bottom plates are joined across each gap into one plane and top
# plates are bridged. Metal5 stays off the empty places of the array,
# where it would need slits.
proc join_plates {devs columns} {
    set count [llength $devs]
    for {set k 0} {$k < $count} {incr k} {
        set dev [lindex $devs $k]
        dict with dev {}
        if {$k % $columns < $columns - 1 && $k + 1 < $count} {
            rect m5 $x1 $y1 [expr {$x2 + 0.6}] $y2
            rect m6 [expr {$x2 - 5.0}] [expr {$cy - 10.0}] [expr {$x2 + 5.6}] [expr {$cy + 10.0}]
        }
        if {$k + $columns < $count} {
            rect m5 $x1 [expr {$y1 - 0.6}] $x2 $y2
            rect m6 [expr {$cx - 10.0}] [expr {$y1 - 5.6}] [expr {$cx + 10.0}] [expr {$y1 + 5.0}]
        }
    }
}

proc tag {name layer x y {number 0}} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$number > 0} { port make $number }
}

proc measure {dev} {
    select cell [dict get $dev name]
    lassign [box values] x1 y1 x2 y2
    dict set dev x1 $x1
    dict set dev y1 $y1
    dict set dev x2 $x2
    dict set dev y2 $y2
    dict set dev cx [expr {($x1 + $x2) / 2.0}]
    dict set dev cy [expr {($y1 + $y2) / 2.0}]
    dict set dev width [expr {$x2 - $x1}]
    dict set dev height [expr {$y2 - $y1}]
    return $dev
}

proc put {dev x y} {
    select cell [dict get $dev name]
    move to $x $y
    return [measure $dev]
}

# Magic drops a use that lies exactly on another, so each device is
# made at a place of its own before it is moved.
proc make {name device params} {
    global made
    box position 0 [expr {-1000.0 - 100.0 * [incr made]}]
    magic::gencell sg13g2::$device $name {*}$params
    return [measure [dict create name $name]]
}

# The shortened source and drain vias keep their metal2 clear of the
# gate rows' metal2, which the gate vias need to reach the straps.
proc mos {name device width fingers length} {
    global contact_off
    set finger [expr {round(100.0 * $width / $fingers) / 100.0}]
    set dev [make $name $device [list w $finger l $length nf $fingers m 1 \
        guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 70 viadrn 70]]
    dict set dev w $finger
    dict set dev nf $fingers
    dict set dev pitch [expr {$length + 2 * $contact_off}]
    return $dev
}

proc column {dev k} {
    dict with dev {}
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# Join the drains (even columns) or sources (odd) of one half of a
# device with metal3, and run that band on to the strap at reach. The
# two bands of a device keep the 0.6 um that wide metal needs.
proc band {dev parity side reach} {
    dict with dev {}
    set sign [expr {$side eq "up" ? 1 : -1}]
    set inner [expr {$cy + $sign * 0.35}]
    set outer [expr {$cy + $sign * ($w / 2.0 - 0.2)}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [column $dev $k]
        rect m2 [expr {$x - 0.1}] [expr {$inner - $sign * 0.05}] [expr {$x + 0.1}] [expr {$outer + $sign * 0.05}]
        rect via2 [expr {$x - 0.1}] $inner [expr {$x + 0.1}] $outer
    }
    rect m3 [expr {[column $dev 0] - 0.15}] [expr {$cy + $sign * 0.3}] \
        [expr {[column $dev $nf] + 0.15}] $reach
}

proc gate_row {dev side} {
    global bar_off
    dict with dev {}
    return [expr {$cy + ($side eq "up" ? 1 : -1) * ($w / 2.0 + $bar_off)}]
}

# metal2 over both gate rows, from x1 to x2
proc gate_lines {dev x1 x2} {
    foreach side {up down} {
        set y [gate_row $dev $side]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# metal2 riser joining both gate rows at x, with a via stack to the
# metal4 band between band1 and band2
proc gate_riser {dev x band1 band2} {
    rect m2 [expr {$x - 0.3}] [expr {[gate_row $dev down] - 0.15}] \
        [expr {$x + 0.3}] [expr {[gate_row $dev up] + 0.15}]
    stack {via2 via3} [expr {$x - 0.3}] $band1 [expr {$x + 0.3}] $band2
}

# guard ring to the strap at reach: metal1 out of the ring, vias up
# to metal3 inside the strap
proc ring_ties {dev side reach} {
    global ring_off
    dict with dev {}
    set sign [expr {$side eq "up" ? 1 : -1}]
    set edge [expr {$cy + $sign * ($w / 2.0 + $ring_off - 0.15)}]
    set count [expr {max(2, int($width / 10.0) + 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + 1.0 + $i * ($width - 2.0) / ($count - 1)}]
        rect m1 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [expr {$reach + $sign * 0.5}]
        stack {via1 via2} [expr {$x - 0.5}] $reach [expr {$x + 0.5}] [expr {$reach + $sign * 1.0}]
    }
}

# ------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------

units internal
cellname create pa_core
load pa_core
box 0 0 0 0
units microns
set made 0

set drv2_p [mos drv2_p sg13_lv_pmos $drv2_p_w $drv2_p_nf $lv_l]
set drv1_p [mos drv1_p sg13_lv_pmos $drv1_p_w $drv1_p_nf $lv_l]
set drv2_n [mos drv2_n sg13_lv_nmos $drv2_n_w $drv2_n_nf $lv_l]
set drv1_n [mos drv1_n sg13_lv_nmos $drv1_n_w $drv1_n_nf $lv_l]

# lv fingers shared out over the parts, the first ones taking any rest
set lv_finger [expr {double($lv_w) / $lv_nf}]
set lv_devs {}
for {set j 0} {$j < $lv_parts} {incr j} {
    set fingers [expr {$lv_nf / $lv_parts + ($j < $lv_nf % $lv_parts ? 1 : 0)}]
    lappend lv_devs [mos lv$j sg13_lv_nmos [expr {$fingers * $lv_finger}] $fingers $lv_l]
}

set hv_devs {}
for {set i 0} {$i < $hv_count} {incr i} {
    lappend hv_devs [mos hv$i sg13_hv_nmos $hv_w $hv_nf $hv_l]
}

set units [expr {$div_above + $div_below}]
set div_devs {}
for {set k 0} {$k <= $units + 1} {incr k} {
    lappend div_devs [make div$k rppd [list w $div_w l $div_l bar 0]]
}

# Magic's generator stops cap_cmim at 30 um, the kit's rules at 5625 um2.
set mim_devs {}
for {set k 0} {$k < $mim_count} {incr k} {
    lappend mim_devs [make mim$k cap_cmim [list w $mim_side l $mim_side wmax 75 lmax 75 guard 0]]
}
set decap_devs {}
for {set k 0} {$k < $decap_count} {incr k} {
    lappend decap_devs [make decap$k cap_cmim [list w $decap_side l $decap_side wmax 75 lmax 75 guard 0]]
}

# ------------------------------------------------------------------
#  Placement, bottom up
# ------------------------------------------------------------------

set hv_pitch [expr {[dict get [lindex $hv_devs 0] width] + $gap}]
set xh0 [expr {$riser_w + 2.0}]
set xh1 [expr {$xh0 + $hv_count * $hv_pitch - $gap}]
set xs1 [expr {$xh1 + 2.0 + $riser_w}]

# driver: last stage left, first stage right, centred under the switch
set w2 [expr {max([dict get $drv2_p width], [dict get $drv2_n width])}]
set w1 [expr {max([dict get $drv1_p width], [dict get $drv1_n width])}]
set xd0 [expr {($xh0 + $xh1 - $w2 - $w1 - 2 * $gap) / 2.0}]
set xd1 [expr {$xd0 + $w2 + 2 * $gap}]
set mid_riser [expr {$xd0 + $w2 + $gap}]
set in_riser [expr {$xd1 + $w1 + $gap}]

set y_pmos [expr {$vdd_h + $clear}]
set drv2_p [put $drv2_p $xd0 $y_pmos]
set drv1_p [put $drv1_p $xd1 $y_pmos]
set y_out [expr {max([dict get $drv2_p y2], [dict get $drv1_p y2]) + $clear}]
set y_nmos [expr {$y_out + $out_h + $clear}]
set drv2_n [put $drv2_n $xd0 $y_nmos]
set drv1_n [put $drv1_n $xd1 $y_nmos]
set y_vss [expr {max([dict get $drv2_n y2], [dict get $drv1_n y2]) + $clear}]

set y_lv [expr {$y_vss + $vss_h + $clear}]
set span [expr {($xh1 - $xh0) / double($lv_parts)}]
set placed {}
foreach dev $lv_devs {
    set centre [expr {$xh0 + ([llength $placed] + 0.5) * $span}]
    lappend placed [put $dev [expr {$centre - [dict get $dev width] / 2.0}] $y_lv]
}
set lv_devs $placed
set lv_top [dict get [lindex $lv_devs 0] y2]
set lv_cy [dict get [lindex $lv_devs 0] cy]
set y_mid [expr {$lv_top + $clear}]

set y_hv [expr {$y_mid + $mid_h + $clear}]
set placed {}
foreach dev $hv_devs {
    lappend placed [put $dev [expr {$xh0 + [llength $placed] * $hv_pitch}] $y_hv]
}
set hv_devs $placed
set hv_top [dict get [lindex $hv_devs 0] y2]
set hv_cy [dict get [lindex $hv_devs 0] cy]
set y_drain [expr {$hv_top + $clear}]
set y_top [expr {$y_drain + $drain_h}]

# MIM array beside the switch, its top row level with the drain strap
set mim_pitch [expr {[dict get [lindex $mim_devs 0] width] + 0.6}]
set xc0 [expr {$xs1 + 3.0}]
set placed {}
foreach dev $mim_devs {
    set k [llength $placed]
    lappend placed [put $dev [expr {$xc0 + ($k % $mim_columns) * $mim_pitch}] \
        [expr {$y_top - (1 + $k / $mim_columns) * $mim_pitch + 0.6}]]
}
set mim_devs $placed

# divider row under the output strap, clear of the MIM array
set div_pitch [expr {[dict get [lindex $div_devs 0] width] + 0.5}]
set y_div [expr {$y_out - 2.0 - [dict get [lindex $div_devs 0] height]}]
set xr0 [expr {$xc0 - 3.0 - [llength $div_devs] * $div_pitch}]
set placed {}
foreach dev $div_devs {
    lappend placed [put $dev [expr {$xr0 + [llength $placed] * $div_pitch}] $y_div]
}
set div_devs $placed

# vdd_drv decoupling in rows under the core, from its left edge
set decap_pitch [expr {[dict get [lindex $decap_devs 0] width] + 0.6}]
set y_decap [expr {min([dict get [lindex $mim_devs end] y1], $y_div) - $gap}]
set placed {}
foreach dev $decap_devs {
    set k [llength $placed]
    lappend placed [put $dev [expr {($k % $decap_columns) * $decap_pitch}] \
        [expr {$y_decap - (1 + $k / $decap_columns) * $decap_pitch + 0.6}]]
}
set decap_devs $placed

# ------------------------------------------------------------------
#  Straps
# ------------------------------------------------------------------

set x_drv0 [expr {$xd0 - 1.0}]
set x_drv1 [expr {$in_riser + 1.0}]
set x_in0 [expr {$riser_w + 1.0}]
set x_in1 [expr {$xs1 - $riser_w - 1.0}]

# vdd_drv under the pmos row
stack {via3 via4} $x_drv0 0 $x_drv1 $vdd_h

# last-stage output and first-stage output between the rows
set y_out1 [expr {$y_out + $out_h}]
stack via3 $x_drv0 $y_out [expr {$mid_riser - 0.8}] $y_out1
rect m3 [expr {$mid_riser - 0.3}] $y_out [expr {$xd1 + $w1}] $y_out1
rect m4 0 $y_out $xs1 $y_out1

# vss between the driver's nmos row and the sg13_lv row; metal4 stays
# clear of the gate risers
set y_vss1 [expr {$y_vss + $vss_h}]
rect m3 0 $y_vss $xs1 $y_vss1
stack {via3 via4} $x_in0 $y_vss $x_in1 $y_vss1
rect m5 $x_in0 $y_vss [expr {$xc0 + 2.0}] $y_vss1

# mid node between the sg13_lv and sg13_hv rows
set y_mid1 [expr {$y_mid + $mid_h}]
stack {via3 via4} [expr {$xh0 - 1.0}] $y_mid [expr {$xh1 + 1.0}] $y_mid1

# Drain over the sg13_hv row in both top metals, which meet the
# devices' bands in via towers only, to keep the drain's capacitance
# to the substrate low.
stack via6 [expr {$xh0 - 1.0}] $y_drain [expr {$xh1 + 1.0}] $y_top

# ------------------------------------------------------------------
#  Driver wiring
# ------------------------------------------------------------------

foreach dev [list $drv2_p $drv1_p] {
    band $dev 0 up [expr {$y_out + 1.0}]
    band $dev 1 down [expr {$vdd_h - 1.0}]
    ring_ties $dev down $vdd_h
}
foreach dev [list $drv2_n $drv1_n] {
    band $dev 0 down [expr {$y_out1 - 1.0}]
    band $dev 1 up [expr {$y_vss + 1.0}]
    ring_ties $dev up $y_vss
}

# last stage gates from the first stage's output strap
foreach dev [list $drv2_p $drv2_n] {
    gate_lines $dev [expr {[dict get $dev x1] + 0.5}] [expr {$mid_riser + 0.3}]
}
rect m2 [expr {$mid_riser - 0.3}] [expr {[gate_row $drv2_p up] - 0.15}] \
    [expr {$mid_riser + 0.3}] [expr {[gate_row $drv2_n down] + 0.15}]
rect via2 [expr {$mid_riser - 0.3}] [expr {$y_out + 0.5}] [expr {$mid_riser + 0.3}] [expr {$y_out1 - 0.5}]

# first stage gates to the input
foreach dev [list $drv1_p $drv1_n] {
    gate_lines $dev [expr {[dict get $dev x1] + 0.5}] [expr {$in_riser + 0.3}]
}
rect m2 [expr {$in_riser - 0.3}] [expr {[gate_row $drv1_p up] - 0.15}] \
    [expr {$in_riser + 0.3}] [expr {[gate_row $drv1_n down] + 0.15}]

# ------------------------------------------------------------------
#  Switch wiring
# ------------------------------------------------------------------

# The switch gate is a ring of metal4: the driver's output strap, a
# riser at each end, and a band over the sg13_lv row.
set gate_band1 [expr {$y_lv + 0.3}]
set gate_band2 [expr {$lv_cy - 0.2}]
rect m4 0 $gate_band1 $xs1 $gate_band2
rect m4 0 $y_out $riser_w $gate_band2
rect m4 [expr {$xs1 - $riser_w}] $y_out $xs1 $gate_band2

foreach dev $lv_devs {
    band $dev 0 up [expr {$y_mid + 1.0}]
    band $dev 1 down [expr {$y_vss1 - 1.0}]
    ring_ties $dev down $y_vss1
    set left [expr {[dict get $dev x1] - $gap / 2.0}]
    set right [expr {[dict get $dev x2] + $gap / 2.0}]
    gate_lines $dev [expr {$left - 0.3}] [expr {$right + 0.3}]
    gate_riser $dev $left [expr {$gate_band1 + 0.2}] [expr {$gate_band2 - 0.2}]
    gate_riser $dev $right [expr {$gate_band1 + 0.2}] [expr {$gate_band2 - 0.2}]
}

# cascode gate: metal2 rows along the sg13_hv row, a riser in every
# gap, and a metal4 band over the sources
set cas_band1 [expr {$y_hv + 0.3}]
set cas_band2 [expr {$hv_cy - 0.2}]
set first [lindex $hv_devs 0]
gate_lines $first [expr {$xh0 - $gap / 2.0 - 0.3}] [expr {$xh1 + $gap / 2.0 + 0.3}]
for {set i 0} {$i <= $hv_count} {incr i} {
    gate_riser $first [expr {$xh0 + $i * $hv_pitch - $gap / 2.0}] \
        [expr {$cas_band1 + 0.2}] [expr {$cas_band2 - 0.2}]
}
foreach dev $hv_devs {
    band $dev 0 up [expr {$y_drain + $tower_h}]
    band $dev 1 down [expr {$y_mid1 - 1.0}]
    stack {via3 via4 via5} [expr {[column $dev 0] - 0.15}] $y_drain \
        [expr {[column $dev $hv_nf] + 0.15}] [expr {$y_drain + $tower_h}]
}

# short wide strap from the cascode gate band to the MIM top plates
set x_cas [expr {$xh1 + 1.5}]
rect m4 [expr {$xh0 - $gap / 2.0 - 0.3}] $cas_band1 [expr {$x_cas + 2.0}] $cas_band2
stack {via4 via5} $x_cas $cas_band1 [expr {$x_cas + 2.0}] $cas_band2
rect m6 [expr {$x_cas - 0.45}] [expr {$cas_band1 - 0.45}] \
    [expr {$xc0 + 10.0}] [expr {$cas_band2 + 0.45}]

# ------------------------------------------------------------------
#  Cascode gate decoupling
# ------------------------------------------------------------------

join_plates $mim_devs $mim_columns

# cascode gate spine along the array's left side
set x_spine [expr {$xc0 - 0.9}]

# ------------------------------------------------------------------
#  Divider
# ------------------------------------------------------------------

# Unit k runs from node k to node k+1, so node k sits on the top
# contact row for even k and the joints alternate top and bottom.
set pad_dy [expr {$div_l / 2.0 + $pad_off}]
set div_cy [dict get [lindex $div_devs 0] cy]

proc node_x {k} {
    global div_devs
    return [dict get [lindex $div_devs [expr {$k + 1}]] cx]
}

proc node_y {k} {
    global div_cy pad_dy
    return [expr {$div_cy + ($k % 2 == 0 ? $pad_dy : -$pad_dy)}]
}

# dummies: both ends on their own guard ring
foreach k [list 0 [expr {$units + 1}]] {
    set x [dict get [lindex $div_devs $k] cx]
    foreach sign {1 -1} {
        set y [expr {$div_cy + $sign * $pad_dy}]
        rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $sign * 0.8}]
    }
}

for {set k 1} {$k < $units} {incr k} {
    set y [node_y $k]
    rect m2 [expr {[node_x [expr {$k - 1}]] - 0.9}] [expr {$y - 0.185}] \
        [expr {[node_x $k] + 0.9}] [expr {$y + 0.185}]
}

# tap to the spine in TopMetal1
set x [expr {([node_x [expr {$div_above - 1}]] + [node_x $div_above]) / 2.0}]
set y [node_y $div_above]
stack {m2 via2 via3 via4 via5} [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] $x_spine [expr {$y + 0.95}]
set y_spine0 [expr {$y - 0.95}]

# far end over the dummy, then up in metal5 to the vss strap
set y [node_y $units]
set x [expr {$xc0 - 2.5}]
rect m2 [expr {[node_x [expr {$units - 1}]] - 0.9}] [expr {$y - 0.185}] $x [expr {$y + 0.185}]
stack {via2 via3 via4} [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y_vss + 1.0}]

rect m6 [expr {$x_spine - 2.0}] $y_spine0 $x_spine [expr {$cas_band2 + 0.45}]

# ------------------------------------------------------------------
#  vdd_drv decoupling
# ------------------------------------------------------------------

# bottom plates straight up to the vdd_drv strap, top plates up the
# free left side to the vss strap
join_plates $decap_devs $decap_columns
strips m5 $x_drv0 [expr {$y_decap - 0.6}] $x_drv1 $vdd_h
set x_path [expr {$x_drv0 - 2.0}]
strips m6 0.8 [expr {$y_decap - 10.0}] $x_path $y_vss
strips via5 0.8 $y_vss $x_path $y_vss1

# ------------------------------------------------------------------
#  Labels and ports
# ------------------------------------------------------------------

tag in       m2 $in_riser [expr {($y_out + $y_out1) / 2.0}] 1
tag drain    m7 [expr {($xh0 + $xh1) / 2.0}] [expr {($y_drain + $y_top) / 2.0}] 2
tag vdd_drv  m3 [expr {($x_drv0 + $x_drv1) / 2.0}] [expr {$vdd_h / 2.0}] 3
tag vdd25    m2 [node_x 0] [node_y 0] 4
tag vss      m3 [expr {$xs1 / 2.0}] [expr {($y_vss + $y_vss1) / 2.0}] 5

# inner nets that the testbenches probe, named as in the schematic core
tag gate        m4 [expr {$xs1 / 2.0}] [expr {($gate_band1 + $gate_band2) / 2.0}]
tag cas         m4 [expr {($xh0 + $xh1) / 2.0}] [expr {($cas_band1 + $cas_band2) / 2.0}]
tag mid         m3 [expr {$xh0 + 1.0}] [expr {($y_mid + $y_mid1) / 2.0}]

# ------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------

select top cell
puts "pa_core size [box width] x [box height] um"
writeall force
gds write pa_core_magic.gds
quit -noprompt
