drc off
units internal
snap internal
load ikalna_det -silent

# sizes from xschem/ikalna_det.sch
set detector_w 60
set detector_l 1
set detector_nf 6
set load_w 1.41
set load_l 214
set segments 6
set feed_w 0.35
set feed_l 25
set filter_cap 19.4
set tap_cap 10.5
set shunt_cap 2
set bias_cap 22.4
set pin_gate_w 2
set enable_w 4
set discharge_w 1
set inverter_pw 1
set inverter_nw 0.5
set switch_l 0.15

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round(min($x1, $x2) * 200)}] [expr {round(min($y1, $y2) * 200)}] \
        [expr {round(max($x1, $x2) * 200)}] [expr {round(max($y1, $y2) * 200)}]
    paint $layer
}

proc centre {name x y} {
    select cell $name
    set b [box values]
    move to [expr {round($x * 200 - ([lindex $b 2] - [lindex $b 0]) / 2.0)}] \
        [expr {round($y * 200 - ([lindex $b 3] - [lindex $b 1]) / 2.0)}]
    select clear
}

proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    centre $name $x $y
}

# mirrored left to right about its own centre
proc mirrored {type name x y args} {
    device $type $name $x $y {*}$args
    select cell $name
    sideways
    select clear
    centre $name $x $y
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $w / 2.0}]
}

# vertical wire of width w centred on x
proc wire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make $index
}

# cap_mim_m3_1 around its m3 plate's centre: the top plate sits 0.73 um to the left of it,
# and the bottom plate's own m4 contact strip on the right (on the left when mirrored)
proc top_plate {size x y mirror} {
    set left [expr {-($size / 2.0 + 0.535)}]
    set right [expr {$size / 2.0 - 0.925}]
    if {$mirror} {
        set swap $left
        set left [expr {-$right}]
        set right [expr {-$swap}]
    }
    set half [expr {$size / 2.0 - 0.195}]
    return [list [expr {$x + $left}] [expr {$y - $half}] [expr {$x + $right}] [expr {$y + $half}]]
}

# matched array: sig, rep and ref pairs of fingers with a shared drain, common centroid
# about x = 0, a dummy finger at each end
set finger_w [expr {double($detector_w) / $detector_nf}]
set unit_pitch [expr {2 * $detector_l + 1.3}]
set pattern {ref sig rep rep ref sig sig rep ref}
set units [llength $pattern]
set diff_top [expr {$finger_w / 2.0 + 0.155}]
set diff_bottom [expr {-$finger_w / 2.0 + 0.155}]
set pad_low [expr {$diff_bottom - 0.39}]
set pad_high [expr {$diff_bottom - 0.16}]
set source_x [expr {$detector_l + 0.29}]

set track(fdet) [expr {$diff_top + 1.045}]
set track(frep) [expr {$track(fdet) + 0.7}]
set track(vbias) [expr {$track(frep) + 0.7}]
set track(gsig) [expr {$pad_low - 0.865}]
set track(grep) [expr {$track(gsig) - 0.7}]
set vss_bus [list [expr {$track(vbias) + 0.7}] [expr {$track(vbias) + 1.3}]]

# inner edge of the substrate ring, clear of the filter capacitor row and the resistor bank,
# and the vdd risers just inside it
set cap_half [expr {$filter_cap / 2.0 + 0.93}]
set inner_x [expr {0.5 + $cap_half}]
set outer_x [expr {$inner_x + 2 * $cap_half + 1.0}]
set segment_l [expr {double($load_l) / $segments}]
set ref_strips [expr {5 * $segments / 2}]
set strips [expr {2 * $ref_strips + 2 * $segments + 2}]
set strip_pitch [expr {$load_w + 0.48}]
set edge [expr {max($outer_x + $cap_half, $strips * $strip_pitch / 2.0 + 1.0) + 4.1}]
set ring_width 0.5
set vdd_x [expr {$edge - 1.5}]

for {set index 0} {$index < $units} {incr index} {
    set x [expr {($index - ($units - 1) / 2.0) * $unit_pitch}]
    set role [lindex $pattern $index]
    device sky130_fd_pr__nfet_01v8 unit$index $x 0 w $finger_w l $detector_l nf 2 guard 0 topc 0

    # sources up to the vss bus
    foreach side {-1 1} {
        wire metal1 [expr {$x + $side * $source_x}] $diff_top [lindex $vss_bus 1] 0.23
    }

    # gate bar under both fingers
    rect metal1 [expr {$x - $detector_l - 0.125}] $pad_low [expr {$x + $detector_l + 0.125}] $pad_high

    switch $role {
        ref {
            wire metal1 $x $diff_top $track(vbias) 0.23
            via1 $x $track(vbias)
            wire metal1 $x $pad_high $diff_bottom 0.23
        }
        sig {
            wire metal1 $x $diff_top $track(fdet) 0.23
            via1 $x $track(fdet)
            wire metal1 $x $track(gsig) $pad_low 0.26
            via1 $x $track(gsig)
        }
        rep {
            wire metal1 $x $diff_top $track(frep) 0.23
            via1 $x $track(frep)
            wire metal1 $x $track(grep) $pad_low 0.26
            via1 $x $track(grep)
        }
    }
}

set array_end [expr {($units - 1) / 2.0 * $unit_pitch}]
set dummy_x [expr {$array_end + 1.435 + 0.5 + $detector_l / 2.0 + 0.29}]
foreach side {-1 1} name {dummy_left dummy_right} {
    set x [expr {$side * $dummy_x}]
    device sky130_fd_pr__nfet_01v8 $name $x 0 w $finger_w l $detector_l nf 1 guard 0
    rect metal1 [expr {$x - $detector_l / 2.0 - 0.26}] [expr {-$finger_w / 2.0 - 0.39}] \
        [expr {$x + $detector_l / 2.0 + 0.26}] [lindex $vss_bus 1]
}

# vss bus over a substrate tap row, which keeps the array within latch-up distance of a tap
set bus_left [expr {-$edge - $ring_width}]
set bus_right [expr {$edge + $ring_width}]
rect metal1 $bus_left [lindex $vss_bus 0] $bus_right [lindex $vss_bus 1]
rect psubdiff $bus_left [lindex $vss_bus 0] $bus_right [lindex $vss_bus 1]
rect locali $bus_left [lindex $vss_bus 0] $bus_right [lindex $vss_bus 1]
rect psubdiffcont $bus_left [expr {[lindex $vss_bus 0] + 0.215}] $bus_right [expr {[lindex $vss_bus 1] - 0.215}]
rect viali $bus_left [expr {[lindex $vss_bus 0] + 0.215}] $bus_right [expr {[lindex $vss_bus 1] - 0.215}]

# resistor bank: one row of strips of equal length, each load split into series segments
# strip order: dummy, ref left half, sig and rep interleaved, ref right half, dummy
# the wiring below assumes six segments, so each ref half has an odd count and the two
# halves join across the top
device sky130_fd_pr__res_high_po_1p41 bank 0 0 w $load_w l $segment_l nx $strips guard 0
select cell bank
set bank_box [box values]
select clear
set bank_half [expr {([lindex $bank_box 3] - [lindex $bank_box 1]) * 0.0025}]
set bank_bottom [expr {[lindex $vss_bus 1] + 3.185}]
set bank_top [expr {$bank_bottom + 2 * $bank_half}]
centre bank 0 [expr {$bank_bottom + $bank_half}]
set low_head [list [expr {$bank_bottom + 0.03}] [expr {$bank_bottom + 2.135}]]
set high_head [list [expr {$bank_top - 2.135}] [expr {$bank_top - 0.03}]]
set low_track [expr {$bank_bottom + 1.1}]
set jump_a [expr {$bank_top - 1.6}]
set jump_b [expr {$bank_top - 0.6}]

proc strip_x {k} {
    global strips strip_pitch
    return [expr {($k - ($strips - 1) / 2.0) * $strip_pitch}]
}

# adjacent strips joined on metal1 inside their heads
proc bridge {k head} {
    rect metal1 [strip_x $k] [expr {[lindex $head 0] + 0.3}] [strip_x [expr {$k + 1}]] [expr {[lindex $head 1] - 0.3}]
}

proc jump {from to y} {
    via1 [strip_x $from] $y
    via1 [strip_x $to] $y
    track metal2 $y [strip_x $from] [strip_x $to]
}

set first_ref 1
set last_ref_left $ref_strips
set block [expr {$ref_strips + 1}]
set first_ref_right [expr {$block + 2 * $segments}]
set last_ref [expr {$first_ref_right + $ref_strips - 1}]

# ref chain: reftop enters at the bottom of the first strip, vbias leaves at the bottom of the last
for {set k $first_ref} {$k < $last_ref} {incr k} {
    if {$k == $last_ref_left} {
        continue
    }
    if {$k >= $block && $k < $first_ref_right} {
        continue
    }
    if {$k % 2} {
        bridge $k $high_head
    } else {
        bridge $k $low_head
    }
}
jump $last_ref_left $first_ref_right $jump_b

# sig on strips 0 3 4 7 8 11 of the block and rep on 1 2 5 6 9 10, so both share one centroid
# sig: fdet at the bottom of strip 0, vdd at the bottom of strip 11
# rep: vdd at the bottom of strip 1, frep at the bottom of strip 10
for {set group 0} {$group < $segments / 2} {incr group} {
    set k [expr {$block + 4 * $group}]
    jump $k [expr {$k + 3}] $jump_a
    bridge [expr {$k + 1}] $high_head
    if {$group > 0} {
        bridge [expr {$k - 1}] $low_head
        jump [expr {$k - 2}] [expr {$k + 1}] $low_track
    }
}

# dummy strips shorted and tied to the vss bus
foreach k [list 0 [expr {$strips - 1}]] {
    set x [strip_x $k]
    rect metal1 [expr {$x - 0.3}] [lindex $vss_bus 0] [expr {$x + 0.3}] [lindex $high_head 1]
}

# bank exits, each a via1 and via2 on its bottom head
set fdet_x [strip_x $block]
set rep_vdd_x [strip_x [expr {$block + 1}]]
set frep_x [strip_x [expr {$block + 2 * $segments - 2}]]
set sig_vdd_x [strip_x [expr {$block + 2 * $segments - 1}]]
set reftop_x [strip_x $first_ref]
set vbias_x [strip_x $last_ref]
foreach x [list $fdet_x $rep_vdd_x $frep_x $sig_vdd_x $reftop_x] {
    via1 $x $low_track
    via2 $x $low_track
}
via1 $vbias_x $low_track

# array buses
set frep_riser [expr {$bias_cap / 2.0 + $tap_cap + 6.19}]
set fdet_riser [expr {-$frep_riser}]
track metal2 $track(fdet) $fdet_riser [expr {2 * $unit_pitch}] 0.4
track metal2 $track(frep) [expr {-2 * $unit_pitch}] $frep_riser 0.4
track metal2 $track(vbias) [expr {-$array_end}] $vbias_x 0.4
wire metal2 $vbias_x $track(vbias) $low_track
track metal2 $track(gsig) [expr {$fdet_riser - 2.0}] [expr {2 * $unit_pitch}] 0.4
track metal2 $track(grep) [expr {-2 * $unit_pitch}] [expr {$frep_riser + 2.0}] 0.4

# fdet and frep from the array up to the bank on metal3
via2 $fdet_x $track(fdet)
via2 $frep_x $track(frep)
wire metal3 $fdet_x $track(fdet) [expr {$low_track + 0.9}] 0.4
wire metal3 $frep_x $track(frep) [expr {$low_track + 0.9}] 0.4

# filter capacitors: a row above the bank, mirrored pairs, bottom plates on one vdd plane
set cap_y [expr {$bank_top + 1.5 + $filter_cap / 2.0 + 0.2}]
device sky130_fd_pr__cap_mim_m3_1 cfasig [expr {-$inner_x}] $cap_y w $filter_cap l $filter_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cfbsig [expr {-$outer_x}] $cap_y w $filter_cap l $filter_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cfarep $inner_x $cap_y w $filter_cap l $filter_cap
device sky130_fd_pr__cap_mim_m3_1 cfbrep $outer_x $cap_y w $filter_cap l $filter_cap
set cap_top [expr {$cap_y + $filter_cap / 2.0 + 0.2}]
set plane_bottom [expr {$bank_top + 1.5}]
rect metal3 [expr {-$edge + 1.2}] $plane_bottom [expr {$edge - 1.2}] $cap_top

# top plates: fdet on the left pair, frep on the right pair
set a [top_plate $filter_cap [expr {-$inner_x}] $cap_y 0]
set b [top_plate $filter_cap [expr {-$outer_x}] $cap_y 1]
rect metal4 [lindex $b 2] [expr {$cap_y - 3}] [lindex $a 0] [expr {$cap_y + 3}]
wire metal4 $fdet_x [expr {$low_track + 0.5}] [expr {[lindex $a 1] + 1}] 0.6
via3 $fdet_x [expr {$low_track + 0.7}]
set a [top_plate $filter_cap $inner_x $cap_y 1]
set b [top_plate $filter_cap $outer_x $cap_y 0]
rect metal4 [lindex $a 2] [expr {$cap_y - 3}] [lindex $b 0] [expr {$cap_y + 3}]
wire metal4 $frep_x [expr {$low_track + 0.5}] [expr {[lindex $a 1] + 1}] 0.6
via3 $frep_x [expr {$low_track + 0.7}]

# vdd down over the bank to the load ends
wire metal3 $rep_vdd_x $low_track $plane_bottom 0.4
wire metal3 $sig_vdd_x $low_track $plane_bottom 0.4

# tap row: bias capacitor on the axis, tap dividers mirrored beside it
# bottom plates keep 1.2 um from each other and from other metal3, capacitors 1.34 um
set stack_y [expr {$track(grep) - 0.8}]
set bias_top [expr {$stack_y - 1.8}]
set bias_y [expr {$bias_top - $bias_cap / 2.0 - 0.2}]
device sky130_fd_pr__cap_mim_m3_1 cbias 0 $bias_y w $bias_cap l $bias_cap
set bias_bottom [expr {$bias_y - $bias_cap / 2.0 - 0.2}]

set tap_x [expr {$bias_cap / 2.0 + $tap_cap / 2.0 + 3.46}]
set tap_y [expr {$bias_top - 0.35 - $tap_cap / 2.0 - 0.2}]
set shunt_x [expr {$tap_x - 4.0}]
set shunt_y [expr {$stack_y + 0.6}]
set tap_top [expr {$tap_y + $tap_cap / 2.0 + 0.2}]
device sky130_fd_pr__cap_mim_m3_1 ccsig [expr {-$tap_x}] $tap_y w $tap_cap l $tap_cap
mirrored sky130_fd_pr__cap_mim_m3_1 ccrep $tap_x $tap_y w $tap_cap l $tap_cap
device sky130_fd_pr__cap_mim_m3_1 cshsig [expr {-$shunt_x}] $shunt_y w $shunt_cap l $shunt_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cshrep $shunt_x $shunt_y w $shunt_cap l $shunt_cap

foreach side {-1 1} gate {gsig grep} mirror {0 1} {
    set x [expr {$side * $tap_x}]

    # tap bottom plate up to the gate bus
    wire metal3 $x [expr {$tap_top - 0.1}] [expr {$track($gate) + 0.2}] 0.4
    via2 $x $track($gate)

    # shunt top plate to the same stub
    set plate [top_plate $shunt_cap [expr {$side * $shunt_x}] $shunt_y $mirror]
    set inner [expr {$side < 0 ? [lindex $plate 0] + 0.3 : [lindex $plate 2] - 0.3}]
    rect metal4 $inner [expr {$stack_y - 0.3}] $x [expr {$stack_y + 0.3}]
    via3 $x $stack_y

    # shunt bottom plate up to the vss bus
    set x [expr {$side * $shunt_x}]
    wire metal3 $x $shunt_y [expr {[lindex $vss_bus 0] + 0.3}] 0.4
    via2 $x [expr {[lindex $vss_bus 0] + 0.3}]
    via1 $x [expr {[lindex $vss_bus 0] + 0.3}]
}

# bias capacitor's top plate up to the vbias spine; the stack's lone metal3 is grown to the minimum area
set plate [top_plate $bias_cap 0 $bias_y 0]
via1 0 $stack_y
via2 0 $stack_y
via3 0 $stack_y
rect metal3 -0.25 [expr {$stack_y - 0.25}] 0.25 [expr {$stack_y + 0.25}]
wire metal4 0 $stack_y [expr {[lindex $plate 3] - 0.3}] 0.4

# gate feed resistors, their upper heads across both gate buses
set feed_x [expr {-$fdet_riser + 2.0}]
device sky130_fd_pr__res_high_po_0p35 rbsig [expr {-$feed_x}] 0 w $feed_w l $feed_l guard 0
device sky130_fd_pr__res_high_po_0p35 rbrep $feed_x 0 w $feed_w l $feed_l guard 0
select cell rbsig
set feed_box [box values]
select clear
set feed_half [expr {([lindex $feed_box 3] - [lindex $feed_box 1]) * 0.0025}]
set feed_y [expr {($track(gsig) + $track(grep)) / 2.0 - $feed_half + 1.08}]
centre rbsig [expr {-$feed_x}] $feed_y
centre rbrep $feed_x $feed_y
set feed_low [expr {$feed_y - $feed_half + 1.1}]
foreach x [list [expr {-$feed_x}] $feed_x] gate {gsig grep} {
    wire metal1 $x [expr {$feed_y + $feed_half - 2.0}] [expr {$feed_y + $feed_half - 0.1}] 0.32
    via1 $x $track($gate)
    wire metal1 $x [expr {$feed_y - $feed_half + 0.1}] [expr {$feed_y - $feed_half + 2.0}] 0.32
}
rect metal1 [expr {-$feed_x - 0.16}] [expr {$feed_low - 0.3}] [expr {$feed_x + 0.16}] [expr {$feed_low + 0.3}]

# vbias spine from the ref diode down the axis, under the bias capacitor, to the feed resistors
wire metal1 0 $feed_low $pad_low 0.23

# switch row: pin gates at the ends, enable, inverters and discharge between
# drains and sources reach the tracks above it, gates the tracks below
set upper(vss) [expr {min($feed_low - 0.3, $bias_bottom) - 1.0}]
set step 0.6
foreach {net index} {vdet 1 vrep 1 fdet 2 frep 2 reftop 3 pins_b 4 en_b 5 vdd 6} {
    set upper($net) [expr {$upper(vss) - $index * $step}]
}
set widest [expr {max($enable_w, $pin_gate_w, $discharge_w, $inverter_pw, $inverter_nw)}]
set row_y [expr {$upper(vdd) - 1.3 - $widest / 2.0 - 0.18}]
set lower(en) [expr {$row_y - $widest / 2.0 + 0.18 - 0.435 - 0.85}]
foreach {net index} {en_b 1 pins_on 2 pins_b 3} {
    set lower($net) [expr {$lower(en) - $index * $step}]
}

# name type x w source drain gate
set switches {
    mtpsig pfet -12.0 pin_gate_w fdet vdet pins_b
    mtnsig nfet -9.6 pin_gate_w fdet vdet pins_on
    mren pfet -7.2 enable_w vdd reftop en_b
    mien nfet -4.8 inverter_nw vss en_b en
    miep pfet -2.4 inverter_pw vdd en_b en
    mdis nfet -0.22 discharge_w vss vbias en_b
    mipp pfet 2.4 inverter_pw vdd pins_b pins_on
    mipn nfet 4.8 inverter_nw vss pins_b pins_on
    mtnrep nfet 9.6 pin_gate_w frep vrep pins_on
    mtprep pfet 12.0 pin_gate_w frep vrep pins_b
}
set column [expr {$switch_l / 2.0 + 0.145}]
foreach {name type x size source drain gate} $switches {
    set w [set $size]
    if {$type eq "pfet"} {
        device sky130_fd_pr__pfet_01v8 $name $x $row_y w $w l $switch_l nf 1 guard 1 topc 0
        set shift 0.18
        set gap 0.435
    } else {
        device sky130_fd_pr__nfet_01v8 $name $x $row_y w $w l $switch_l nf 1 guard 0 topc 0
        set shift 0.155
        set gap 0.39
    }
    set top [expr {$row_y + $w / 2.0 + $shift}]
    set bottom [expr {$row_y - $w / 2.0 + $shift}]

    foreach net [list $source $drain] side {-1 1} {
        set column_x [expr {$x + $side * $column}]
        if {$net eq "vbias"} {
            wire metal1 $column_x $top $feed_low 0.23
        } else {
            wire metal1 $column_x $top $upper($net) 0.23
            via1 $column_x $upper($net)
        }
    }
    wire metal1 $x $lower($gate) [expr {$bottom - $gap + 0.1}] 0.29
    via1 $x $lower($gate)

    # well tap on the guard ring's outer side
    if {$type eq "pfet"} {
        set ring_x [expr {$x < 0 ? $x - 0.79 : $x + 0.79}]
        rect viali [expr {$ring_x - 0.085}] [expr {$row_y + $shift - 0.085}] [expr {$ring_x + 0.085}] [expr {$row_y + $shift + 0.085}]
        wire metal1 $ring_x [expr {$row_y + $shift - 0.15}] $upper(vdd) 0.23
        via1 $ring_x $upper(vdd)
    }
}

# switch row tracks
track metal2 $upper(vdd) [expr {-$vdd_x}] $vdd_x
track metal2 $upper(en_b) [expr {-4.8 + $column}] [expr {-2.4 + $column}]
track metal2 $upper(pins_b) [expr {2.4 + $column}] [expr {4.8 + $column}]
track metal2 $upper(reftop) $reftop_x [expr {-7.2 + $column}]
track metal2 $upper(fdet) $fdet_riser [expr {-9.6 - $column}]
track metal2 $upper(frep) [expr {9.6 - $column}] $frep_riser
track metal2 $upper(vdet) [expr {-$edge + 0.5}] [expr {-9.6 + $column}]
track metal2 $upper(vrep) [expr {9.6 + $column}] [expr {$edge - 0.5}]
track metal2 $upper(vss) [expr {-$edge - 0.25}] [expr {$edge + 0.25}]
track metal2 $lower(en) [expr {-$edge + 0.5}] -2.4
track metal2 $lower(en_b) -7.2 -0.22
track metal2 $lower(pins_on) -9.6 [expr {$edge - 0.5}]
track metal2 $lower(pins_b) -12.0 12.0

# inverter outputs down to the gate tracks
foreach x {-3.6 3.6} from {en_b pins_b} {
    via2 $x $upper($from)
    via2 $x $lower($from)
    wire metal3 $x $lower($from) $upper($from) 0.4
}

# long risers on metal3
via2 $fdet_riser $track(fdet)
via2 $fdet_riser $upper(fdet)
wire metal3 $fdet_riser $upper(fdet) $track(fdet) 0.4
via2 $frep_riser $track(frep)
via2 $frep_riser $upper(frep)
wire metal3 $frep_riser $upper(frep) $track(frep) 0.4
via2 $reftop_x $upper(reftop)
wire metal3 $reftop_x $upper(reftop) $low_track 0.4
foreach side {-1 1} {
    set x [expr {$side * $vdd_x}]
    via2 $x $upper(vdd)
    wire metal3 $x $upper(vdd) $cap_top 0.6
}

# bias capacitor bottom plate down to the vss track
wire metal3 6.0 $upper(vss) [expr {$bias_bottom + 0.1}] 0.4
via2 6.0 $upper(vss)

# vss track ends on the ring
foreach side {-1 1} {
    via1 [expr {$side * ($edge + 0.25)}] $upper(vss)
}

# tap top plates: the signal's to the drain pin, the replica's to vss through the ring
set plate [top_plate $tap_cap [expr {-$tap_x}] $tap_y 0]
rect metal4 [expr {-$edge - $ring_width}] [expr {$tap_y - 0.5}] [lindex $plate 0] [expr {$tap_y + 0.5}]
set plate [top_plate $tap_cap $tap_x $tap_y 1]
rect metal4 [lindex $plate 2] [expr {$tap_y - 0.5}] [expr {$edge + 0.45}] [expr {$tap_y + 0.5}]
via3 [expr {$edge + 0.25}] $tap_y
via2 [expr {$edge + 0.25}] $tap_y
via1 [expr {$edge + 0.25}] $tap_y
rect metal3 [expr {$edge}] [expr {$tap_y - 0.25}] [expr {$edge + 0.5}] [expr {$tap_y + 0.25}]

# substrate ring
set ring_bottom [expr {$lower(pins_b) - 1.6}]
set ring_top [expr {$cap_top + 1.0}]
set outer [expr {$edge + $ring_width}]
foreach {x1 y1 x2 y2} [list [expr {-$outer}] [expr {$ring_bottom - $ring_width}] $outer $ring_bottom \
                           [expr {-$outer}] $ring_top $outer [expr {$ring_top + $ring_width}] \
                           [expr {-$outer}] [expr {$ring_bottom - $ring_width}] [expr {-$edge}] [expr {$ring_top + $ring_width}] \
                           $edge [expr {$ring_bottom - $ring_width}] $outer [expr {$ring_top + $ring_width}]] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# ports
pin vdd 1 metal3 [expr {-$vdd_x - 0.3}] -20.0 [expr {-$vdd_x + 0.3}] -19.0
pin vss 2 metal1 [expr {-$outer}] [expr {$ring_bottom - $ring_width}] [expr {-$outer + 1.0}] $ring_bottom
pin drain 3 metal4 [expr {-$outer}] [expr {$tap_y - 0.5}] [expr {-$outer + 1.0}] [expr {$tap_y + 0.5}]
pin en 4 metal2 [expr {-$edge + 0.3}] [expr {$lower(en) - 0.15}] [expr {-$edge + 1.0}] [expr {$lower(en) + 0.15}]
pin pins_on 5 metal2 [expr {$edge - 1.0}] [expr {$lower(pins_on) - 0.15}] [expr {$edge - 0.3}] [expr {$lower(pins_on) + 0.15}]
pin fdet 6 metal2 [expr {$fdet_riser - 0.2}] [expr {$track(fdet) - 0.15}] [expr {$fdet_riser + 0.6}] [expr {$track(fdet) + 0.15}]
pin frep 7 metal2 [expr {$frep_riser - 0.6}] [expr {$track(frep) - 0.15}] [expr {$frep_riser + 0.2}] [expr {$track(frep) + 0.15}]
pin vdet 8 metal2 [expr {-$edge + 0.3}] [expr {$upper(vdet) - 0.15}] [expr {-$edge + 1.0}] [expr {$upper(vdet) + 0.15}]
pin vrep 9 metal2 [expr {$edge - 1.0}] [expr {$upper(vrep) - 0.15}] [expr {$edge - 0.3}] [expr {$upper(vrep) + 0.15}]

select top cell
gds write ikalna_det.gds
quit -noprompt
