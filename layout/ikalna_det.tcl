drc off
units internal
snap internal
load ikalna_det -silent

# sizes from xschem/ikalna_det.sch
set detector_w 60
set detector_l 1
set detector_nf 6
set load_w 1.41
set load_l 720
set segments 12
set ref_l 214
set ref_segments 4
set offset_l 18
set feed_w 0.35
set feed_l 25
set isolation_l 100
set isolation_segments 4
set filter_cap 9.5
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

# turned a quarter, so that a resistor's strips run along x
proc turned {type name x y args} {
    device $type $name $x $y {*}$args
    select cell $name
    rotate 90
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
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $w / 2.0}]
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

# columns: resistor strips at one pitch, the ref pairs outside the loads' dummies,
# and the risers beside the array on metal3
set strip_pitch [expr {$load_w + 0.48}]
set strips [expr {2 * $segments + 2 + $ref_segments}]
set block [expr {$ref_segments / 2 + 1}]

proc strip_x {k} {
    global strips strip_pitch
    return [expr {($k - ($strips - 1) / 2.0) * $strip_pitch}]
}

# a res_high_po's poly runs 2.08 um past its body at each end, under the heads
set heads 4.16
set run_x [expr {0.5 + ($feed_l + $heads) / 2.0}]
set head_x [expr {$run_x + $feed_l / 2.0 + 1.0}]
set edge [expr {$run_x + ($feed_l + $heads) / 2.0 + 0.94}]
set ring_width 0.5
set outer [expr {$edge + $ring_width}]
set vdd_x [expr {$edge - 0.9}]
set ref_riser [expr {$vdd_x - 1.8}]
set frep_riser [expr {$vdd_x - 2.5}]
set fdet_riser [expr {-$frep_riser}]
set reftop_x [strip_x 0]
set vref_x [strip_x [expr {$strips - 1}]]

# matched array: sig, rep and ref units of two fingers with a shared drain, common centroid
# about x = 0, a dummy finger at each end
set finger_w [expr {double($detector_w) / $detector_nf}]
set unit_pitch [expr {2 * $detector_l + 1.3}]
set pattern {ref ref sig rep ref ref rep ref sig ref ref sig rep ref ref}
set units [llength $pattern]
set diff_top [expr {$finger_w / 2.0 + 0.155}]
set diff_bottom [expr {-$finger_w / 2.0 + 0.155}]
set pad_low [expr {$diff_bottom - 0.39}]
set pad_high [expr {$diff_bottom - 0.16}]
set source_x [expr {$detector_l + 0.29}]

set track(dsig) [expr {$diff_top + 1.045}]
set track(drep) [expr {$track(dsig) + 0.7}]
set track(vbias) [expr {$track(drep) + 0.7}]
set vss_bus [list [expr {$track(vbias) + 0.7}] [expr {$track(vbias) + 1.3}]]
set track(vref) [expr {$pad_low - 0.865}]
set track(gsig) [expr {$track(vref) - 0.7}]
set track(grep) [expr {$track(gsig) - 0.7}]
set offset_y [expr {$track(grep) - 1.3}]
set feed_y [expr {$offset_y - 1.8}]

set array_end [expr {($units - 1) / 2.0 * $unit_pitch}]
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
            set drain vbias
            set gate vref
        }
        sig {
            set drain dsig
            set gate gsig
        }
        rep {
            set drain drep
            set gate grep
        }
    }
    wire metal1 $x $diff_top $track($drain) 0.23
    via1 $x $track($drain)
    lappend reach($drain) $x
    lappend reach($gate) $x
    set low $track($gate)
    if {$index == $units - 1} {
        set low $offset_y
    }
    wire metal1 $x $low $pad_low 0.26
    via1 $x $track($gate)
}

set dummy_x [expr {$array_end + 1.435 + 0.5 + $detector_l / 2.0 + 0.29}]
foreach side {-1 1} name {dummy_left dummy_right} {
    set x [expr {$side * $dummy_x}]
    device sky130_fd_pr__nfet_01v8 $name $x 0 w $finger_w l $detector_l nf 1 guard 0
    rect metal1 [expr {$x - $detector_l / 2.0 - 0.26}] [expr {-$finger_w / 2.0 - 0.39}] \
        [expr {$x + $detector_l / 2.0 + 0.26}] [lindex $vss_bus 1]
}

# vss bus over a substrate tap row, which keeps the array within latch-up distance of a tap
rect metal1 [expr {-$outer}] [lindex $vss_bus 0] $outer [lindex $vss_bus 1]
rect psubdiff [expr {-$outer}] [lindex $vss_bus 0] $outer [lindex $vss_bus 1]
rect locali [expr {-$outer}] [lindex $vss_bus 0] $outer [lindex $vss_bus 1]
rect psubdiffcont [expr {-$outer}] [expr {[lindex $vss_bus 0] + 0.215}] $outer [expr {[lindex $vss_bus 1] - 0.215}]
rect viali [expr {-$outer}] [expr {[lindex $vss_bus 0] + 0.215}] $outer [expr {[lindex $vss_bus 1] - 0.215}]

# array buses
set sig_end [expr {-$head_x}]
set rep_end $head_x
foreach net {dsig gsig} {
    track metal2 $track($net) $sig_end [tcl::mathfunc::max {*}$reach($net)] 0.4
}
foreach net {drep grep} {
    track metal2 $track($net) [tcl::mathfunc::min {*}$reach($net)] $rep_end 0.4
}
track metal2 $track(vbias) [expr {-$array_end}] $array_end 0.4
track metal2 $track(vref) [expr {-$array_end}] $ref_riser 0.4

# isolation resistors, drain on the lowest strip and load on the highest
set isolation_segment [expr {double($isolation_l) / $isolation_segments}]
set strip_step [expr {$feed_w + 0.48}]
set isolation_y [expr {[lindex $vss_bus 1] + 1.2 + 1.5 * $strip_step}]
turned sky130_fd_pr__res_high_po_0p35 risosig [expr {-$run_x}] $isolation_y \
    w $feed_w l $isolation_segment nx $isolation_segments guard 0
turned sky130_fd_pr__res_high_po_0p35 risorep $run_x $isolation_y \
    w $feed_w l $isolation_segment nx $isolation_segments guard 0
for {set row 0} {$row < $isolation_segments} {incr row} {
    set level($row) [expr {$isolation_y + ($row - 1.5) * $strip_step}]
}
set inner_head [list [expr {2 * $run_x - $head_x - 0.25}] [expr {2 * $run_x - $head_x + 0.25}]]
set outer_head [list [expr {$head_x - 0.25}] [expr {$head_x + 0.25}]]
foreach side {-1 1} drain {dsig drep} {
    foreach {from head} [list 0 $inner_head 1 $outer_head 2 $inner_head] {
        rect metal1 [expr {$side * [lindex $head 0]}] $level($from) \
            [expr {$side * [lindex $head 1]}] $level([expr {$from + 1}])
    }
    via1 [expr {$side * $head_x}] $level(0)
    via1 [expr {$side * $head_x}] $level(3)
    wire metal2 [expr {$side * $head_x}] $track($drain) $level(0) 0.32
}

# resistor bank: one row of strips, each load split into equal series segments
# strip order: ref pair, dummy, sig and rep interleaved, dummy, ref pair
set segment_l [expr {double($load_l) / $segments}]
set ref_segment [expr {double($ref_l) / $ref_segments}]
set bank_bottom [expr {$level(3) + 1.3}]
set bank_top [expr {$bank_bottom + $segment_l + $heads}]
set ref_top [expr {$bank_bottom + $ref_segment + $heads}]
device sky130_fd_pr__res_high_po_1p41 bank 0 [expr {($bank_bottom + $bank_top) / 2.0}] \
    w $load_w l $segment_l nx [expr {2 * $segments + 2}] guard 0
set ref_pair [expr {-([strip_x 0] + [strip_x 1]) / 2.0}]
foreach side {-1 1} name {rrefleft rrefright} {
    device sky130_fd_pr__res_high_po_1p41 $name [expr {$side * $ref_pair}] [expr {($bank_bottom + $ref_top) / 2.0}] \
        w $load_w l $ref_segment nx [expr {$ref_segments / 2}] guard 0
}
set low_head [list [expr {$bank_bottom + 0.03}] [expr {$bank_bottom + 2.135}]]
set high_head [list [expr {$bank_top - 2.135}] [expr {$bank_top - 0.03}]]
set ref_head [list [expr {$ref_top - 2.135}] [expr {$ref_top - 0.03}]]
set low_track [expr {$bank_bottom + 1.1}]
set ref_track [expr {$bank_bottom + 0.45}]
set jump_a [expr {$bank_top - 1.6}]

# adjacent strips joined on metal1 inside their heads
proc bridge {k head} {
    rect metal1 [strip_x $k] [expr {[lindex $head 0] + 0.3}] [strip_x [expr {$k + 1}]] [expr {[lindex $head 1] - 0.3}]
}

proc jump {from to y} {
    via1 [strip_x $from] $y
    via1 [strip_x $to] $y
    track metal2 $y [strip_x $from] [strip_x $to]
}

# ref chain: reftop in at the bottom of the outer left strip, across the bank's foot
# between the inner strips, vref out at the bottom of the outer right strip
bridge 0 $ref_head
bridge [expr {$strips - 2}] $ref_head
jump 1 [expr {$strips - 2}] $ref_track

# sig on strips 0 3 4 7 8 11 ... of the block and rep on 1 2 5 6 9 10 ..., so both share one centroid
# sig: fdet at the bottom of the first strip, vdd at the bottom of the last
# rep: vdd at the bottom of the second strip, frep at the bottom of the last but one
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
foreach k [list [expr {$block - 1}] [expr {$block + 2 * $segments}]] {
    set x [strip_x $k]
    rect metal1 [expr {$x - 0.3}] [lindex $vss_bus 0] [expr {$x + 0.3}] [lindex $high_head 1]
}

# bank exits, each a via1 and via2 on its bottom head
set fdet_x [strip_x $block]
set rep_vdd_x [strip_x [expr {$block + 1}]]
set frep_x [strip_x [expr {$block + 2 * $segments - 2}]]
set sig_vdd_x [strip_x [expr {$block + 2 * $segments - 1}]]
foreach x [list $fdet_x $rep_vdd_x $frep_x $sig_vdd_x $reftop_x $vref_x] {
    via1 $x $low_track
    via2 $x $low_track
}

# load ends to the isolation resistors
foreach x [list $fdet_x $frep_x] end [list $sig_end $rep_end] riser [list $fdet_riser $frep_riser] {
    via2 $x $level(3)
    wire metal3 $x $level(3) [expr {$low_track + 0.9}] 0.4
    track metal2 $level(3) $x $end
    via2 $riser $level(3)
}

# filter capacitors: a row above the bank, mirrored pairs, bottom plates on one vdd plane
set cap_half [expr {$filter_cap / 2.0 + 0.93}]
set inner_x [expr {0.5 + $cap_half}]
set outer_x [expr {$inner_x + 2 * $cap_half + 1.0}]
set plane_bottom [expr {$bank_top + 1.5}]
set cap_y [expr {$plane_bottom + $filter_cap / 2.0 + 0.2}]
device sky130_fd_pr__cap_mim_m3_1 cfasig [expr {-$inner_x}] $cap_y w $filter_cap l $filter_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cfbsig [expr {-$outer_x}] $cap_y w $filter_cap l $filter_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cfarep $inner_x $cap_y w $filter_cap l $filter_cap
device sky130_fd_pr__cap_mim_m3_1 cfbrep $outer_x $cap_y w $filter_cap l $filter_cap
set cap_top [expr {$cap_y + $filter_cap / 2.0 + 0.2}]
rect metal3 [expr {-$edge + 0.6}] $plane_bottom [expr {$edge - 0.6}] $cap_top

# top plates: fdet on the left pair, frep on the right pair
set a [top_plate $filter_cap [expr {-$inner_x}] $cap_y 0]
set b [top_plate $filter_cap [expr {-$outer_x}] $cap_y 1]
rect metal4 [lindex $b 2] [expr {$cap_y - 3}] [lindex $a 0] [expr {$cap_y + 3}]
wire metal4 $fdet_x [expr {$low_track + 0.5}] [expr {[lindex $b 1] + 1}] 0.6
via3 $fdet_x [expr {$low_track + 0.7}]
set a [top_plate $filter_cap $inner_x $cap_y 1]
set b [top_plate $filter_cap $outer_x $cap_y 0]
rect metal4 [lindex $a 2] [expr {$cap_y - 3}] [lindex $b 0] [expr {$cap_y + 3}]
wire metal4 $frep_x [expr {$low_track + 0.5}] [expr {[lindex $b 1] + 1}] 0.6
via3 $frep_x [expr {$low_track + 0.7}]

# vdd down over the bank to the load ends
wire metal3 $rep_vdd_x $low_track $plane_bottom 0.4
wire metal3 $sig_vdd_x $low_track $plane_bottom 0.4

# offset resistor: the outer ref unit's gate wire runs on down to its vref end
set offset_x [expr {$array_end - $offset_l / 2.0 - 1.0}]
turned sky130_fd_pr__res_high_po_1p41 roff $offset_x $offset_y w $load_w l $offset_l guard 0

# gate feed resistors
turned sky130_fd_pr__res_high_po_0p35 rbsig [expr {-$run_x}] $feed_y w $feed_w l $feed_l guard 0
turned sky130_fd_pr__res_high_po_0p35 rbrep $run_x $feed_y w $feed_w l $feed_l guard 0
foreach side {-1 1} gate {gsig grep} {
    via1 [expr {$side * $head_x}] $feed_y
    wire metal2 [expr {$side * $head_x}] $feed_y $track($gate) 0.32
}
rect metal1 -2.4 [expr {$feed_y - 0.16}] 2.4 [expr {$feed_y + 0.16}]
set offset_head [expr {$offset_x - $offset_l / 2.0 - 1.0}]
rect metal1 1.2 [expr {$feed_y - 0.16}] [expr {$offset_head + 0.5}] $offset_y

# vbias spine down the axis
via2 0 $track(vbias)
wire metal3 0 $track(vbias) $feed_y 0.4
via1 0 $feed_y
via2 0 $feed_y
via3 0 $feed_y

# tap row: bias capacitor on the axis, tap dividers mirrored beside it, shunts under the taps
# unrelated metal3 keeps 1.34 um from a capacitor, and bottom plates 1.2 um from each other
set bias_top [expr {$feed_y - 1.8}]
set bias_y [expr {$bias_top - $bias_cap / 2.0 - 0.2}]
set bias_bottom [expr {$bias_y - $bias_cap / 2.0 - 0.2}]
device sky130_fd_pr__cap_mim_m3_1 cbias 0 $bias_y w $bias_cap l $bias_cap
set plate [top_plate $bias_cap 0 $bias_y 0]
wire metal4 0 $feed_y [expr {[lindex $plate 3] - 0.3}] 0.4

set tap_x [expr {$bias_cap / 2.0 + $tap_cap / 2.0 + 2 * 0.93 + 1.2}]
set tap_y [expr {$bias_top - $tap_cap / 2.0 - 0.2}]
set plate_strip [expr {$tap_x - $tap_cap / 2.0 - 0.67}]

# a shunt any nearer the axis trips capm.2b against the bias capacitor's plate
set shunt_x [expr {$plate_strip + 1.6}]
set shunt_y [expr {$tap_y - 8.0}]
device sky130_fd_pr__cap_mim_m3_1 ccsig [expr {-$tap_x}] $tap_y w $tap_cap l $tap_cap
mirrored sky130_fd_pr__cap_mim_m3_1 ccrep $tap_x $tap_y w $tap_cap l $tap_cap
mirrored sky130_fd_pr__cap_mim_m3_1 cshsig [expr {-$shunt_x}] $shunt_y w $shunt_cap l $shunt_cap
device sky130_fd_pr__cap_mim_m3_1 cshrep $shunt_x $shunt_y w $shunt_cap l $shunt_cap

foreach side {-1 1} gate {gsig grep} {
    # tap bottom plate up to its gate bus
    set x [expr {$side * $tap_x}]
    wire metal3 $x [expr {$bias_top - 0.1}] [expr {$track($gate) + 0.2}] 0.4
    via2 $x $track($gate)

    # shunt top plate up into the tap's bottom plate strip
    wire metal4 [expr {$side * $plate_strip}] $shunt_y [expr {$tap_y - $tap_cap / 2.0 + 0.2}] 0.4

    # shunt bottom plate joined to the bias capacitor's
    rect metal3 [expr {$side * ($shunt_x - $shunt_cap / 2.0 - 0.8)}] [expr {$shunt_y - $shunt_cap / 2.0 - 0.2}] \
        [expr {$side * ($bias_cap / 2.0 + 0.8)}] [expr {$shunt_y + $shunt_cap / 2.0 + 0.2}]
}

# tap top plates: the signal's to the drain pin, the replica's to the vdd riser
set plate [top_plate $tap_cap [expr {-$tap_x}] $tap_y 0]
rect metal4 [expr {-$outer}] [expr {$tap_y - 0.5}] [expr {[lindex $plate 0] + 0.3}] [expr {$tap_y + 0.5}]
set plate [top_plate $tap_cap $tap_x $tap_y 1]
rect metal4 [expr {[lindex $plate 2] - 0.3}] [expr {$tap_y - 0.5}] [expr {$vdd_x + 0.2}] [expr {$tap_y + 0.5}]
via3 $vdd_x $tap_y

# switch row: pin gates at the ends, enable, inverters and discharge between
# drains and sources reach the tracks above it, gates the tracks below
set upper(vss) [expr {$bias_bottom - 1.0}]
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
            wire metal1 $column_x $top $feed_y 0.23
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
track metal2 $upper(reftop) [expr {-$ref_riser}] [expr {-7.2 + $column}]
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
via2 $fdet_riser $upper(fdet)
wire metal3 $fdet_riser $upper(fdet) $level(3) 0.4
via2 $frep_riser $upper(frep)
wire metal3 $frep_riser $upper(frep) $level(3) 0.4
via2 [expr {-$ref_riser}] $upper(reftop)
wire metal3 [expr {-$ref_riser}] $upper(reftop) [expr {$low_track + 0.2}] 0.4
via2 $ref_riser $track(vref)
wire metal3 $ref_riser $track(vref) [expr {$low_track + 0.2}] 0.4
foreach x [list $reftop_x $vref_x] {
    track metal3 $low_track $x [expr {$x < 0 ? -$ref_riser : $ref_riser}] 0.4
}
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

# substrate ring
set ring_bottom [expr {$lower(pins_b) - 1.6}]
set ring_top [expr {$cap_top + 1.0}]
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
pin vdd 1 metal3 [expr {-$vdd_x - 0.3}] [expr {$tap_y - 3.0}] [expr {-$vdd_x + 0.3}] [expr {$tap_y - 2.0}]
pin vss 2 metal1 [expr {-$outer}] [expr {$ring_bottom - $ring_width}] [expr {-$outer + 1.0}] $ring_bottom
pin drain 3 metal4 [expr {-$outer}] [expr {$tap_y - 0.5}] [expr {-$outer + 1.0}] [expr {$tap_y + 0.5}]
pin en 4 metal2 [expr {-$edge + 0.3}] [expr {$lower(en) - 0.15}] [expr {-$edge + 1.0}] [expr {$lower(en) + 0.15}]
pin pins_on 5 metal2 [expr {$edge - 1.0}] [expr {$lower(pins_on) - 0.15}] [expr {$edge - 0.3}] [expr {$lower(pins_on) + 0.15}]
pin fdet 6 metal2 [expr {$fdet_x - 1.5}] [expr {$level(3) - 0.15}] [expr {$fdet_x - 0.5}] [expr {$level(3) + 0.15}]
pin frep 7 metal2 [expr {$frep_x + 0.5}] [expr {$level(3) - 0.15}] [expr {$frep_x + 1.5}] [expr {$level(3) + 0.15}]
pin vdet 8 metal2 [expr {-$edge + 0.3}] [expr {$upper(vdet) - 0.15}] [expr {-$edge + 1.0}] [expr {$upper(vdet) + 0.15}]
pin vrep 9 metal2 [expr {$edge - 1.0}] [expr {$upper(vrep) - 0.15}] [expr {$edge - 0.3}] [expr {$upper(vrep) + 0.15}]

select top cell
gds write ikalna_det.gds
quit -noprompt
