drc off
units internal
snap internal
load ikalna_pair -silent

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make
}

# islands repeat s1 | g1 | c | g2 | d2 | g2 | c | g1, so 25 repeats give each device 50 fingers
# the c islands carry no contact and sit at the poly spacing, since the cascode node is one diffusion
# the contacted islands are 0.31 um wide, so that a gate bar over them holds two poly contacts
set repeats 25
set width 3.0
set gate 0.15
set contacted 0.31
set shared 0.21
set islands [expr {4 * $repeats + 1}]

# diffusion and gate fingers
set x 0
set centers {}
for {set index 0} {$index < $islands} {incr index} {
    if {$index % 2} {
        set x [expr {$x + $shared}]
    } else {
        lappend centers [expr {$x + $contacted / 2.0}]
        set x [expr {$x + $contacted}]
    }
    if {$index < $islands - 1} {
        rect poly $x -0.44 [expr {$x + $gate}] [expr {$width + 0.44}]
        set x [expr {$x + $gate}]
    }
}
set right $x
rect ndiff 0 0 $right $width

# source and drain contacts, s1 taken down to its strap at the bottom and d2 up at the top
# the met1 on each island stays under its own strap, since met1 run on under the other strap
# added about 14 fF between d2 and s1
set index 0
foreach x $centers {
    rect ndc [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$width - 0.06}]
    if {$index % 2} {
        rect mcon [expr {$x - 0.085}] 1.91 [expr {$x + 0.085}] 2.85
        rect m1 [expr {$x - 0.16}] 1.85 [expr {$x + 0.16}] 2.91
        rect via1 [expr {$x - 0.13}] 1.96 [expr {$x + 0.13}] 2.80
    } else {
        rect mcon [expr {$x - 0.085}] 0.15 [expr {$x + 0.085}] 1.09
        rect m1 [expr {$x - 0.16}] 0.09 [expr {$x + 0.16}] 1.15
        rect via1 [expr {$x - 0.13}] 0.20 [expr {$x + 0.13}] 1.04
    }
    incr index
}

# gate contacts at both ends, one poly bar for the two fingers beside each s1 (g1) and d2 (g2) island
# each bar takes two contacts, since one poly contact is about 150 ohm
# the bars stop at the outer edges of their fingers to keep the poly spacing across each c island,
# so the contacts get their 0.08 um of poly enclosure along the fingers instead
set top [expr {$width + 0.13}]
set half [expr {$contacted / 2.0 + $gate}]
set index 0
foreach x $centers {
    rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + 0.33}]
    rect poly [expr {$x - $half}] -0.46 [expr {$x + $half}] -0.13
    foreach side {-1 1} {
        set xc [expr {$x + $side * 0.17}]
        rect pc [expr {$xc - 0.085}] [expr {$top + 0.08}] [expr {$xc + 0.085}] [expr {$top + 0.25}]
        rect pc [expr {$xc - 0.085}] -0.38 [expr {$xc + 0.085}] -0.21
    }
    rect li [expr {$x - 0.255}] $top [expr {$x + 0.255}] [expr {$top + 0.33}]
    rect li [expr {$x - 0.255}] -0.46 [expr {$x + 0.255}] -0.13
    if {$index % 2} {
        rect mcon [expr {$x - 0.085}] [expr {$top + 0.08}] [expr {$x + 0.085}] [expr {$top + 0.25}]
        rect li [expr {$x - 0.255}] -1.685 [expr {$x + 0.255}] -0.13
        rect mcon [expr {$x - 0.085}] -1.685 [expr {$x + 0.085}] -1.515
    } else {
        rect li [expr {$x - 0.255}] $top [expr {$x + 0.255}] 4.235
        rect mcon [expr {$x - 0.085}] 4.065 [expr {$x + 0.085}] 4.235
        rect mcon [expr {$x - 0.085}] -0.38 [expr {$x + 0.085}] -0.21
    }
    incr index
}

# gate buses: g2 nearest the diffusion at the top, g1 at the bottom, joined on opposite sides
# the g1 buses are 1.1 um wide because each feeds 50 fingers from its left end, and their
# resistance adds to the input's noise
set g1x -1.2
set g2x [expr {$right + 0.6}]
rect m1 0.6 3.10 [expr {$g2x + 0.6}] 3.45
rect m1 $g1x 3.95 [expr {$right + 0.01}] 5.05
rect m1 $g1x -1.20 [expr {$right + 0.01}] -0.10
rect m1 0.6 -1.80 [expr {$g2x + 0.6}] -1.40
rect m1 $g1x -1.20 [expr {$g1x + 0.6}] 5.05
rect m1 $g2x -1.80 [expr {$g2x + 0.6}] 3.45

# source and drain straps stacked on met2 to met4 to carry 5 mA at their ends
# d2 spreads only over the g2 bus, never over g1
set ring 2.4
foreach {x1 y1 x2 y2} [list [expr {-$ring}] -1.80 [expr {$right + 0.1}] 1.15 \
                            0.1 1.85 [expr {$right + $ring}] 3.45] {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# gate pins on met2 at the edges
rect m2 [expr {-$ring}] 1.75 [expr {$g1x + 0.6}] 5.05
rect via1 [expr {$g1x + 0.1}] 1.85 [expr {$g1x + 0.5}] 4.95
rect m2 $g2x -1.80 [expr {$right + $ring}] 1.25
rect via1 [expr {$g2x + 0.1}] -1.70 [expr {$g2x + 0.5}] 1.15

# substrate ring
set xa [expr {-$ring + 0.2}]
set xb [expr {$right + $ring - 0.2}]
set ya -2.60
set yb 5.85
set sides [list $xa $ya $xb [expr {$ya + 0.42}] $xa [expr {$yb - 0.42}] $xb $yb \
               $xa $ya [expr {$xa + 0.42}] $yb [expr {$xb - 0.42}] $ya $xb $yb]
foreach {x1 y1 x2 y2} $sides {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} $sides {
    rect psc [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    rect mcon [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
}

# ports in the schematic's order
pin d2 metal3 [expr {$right + 1.6}] 1.85 [expr {$right + $ring}] 3.45
pin g1 metal2 [expr {-$ring}] 1.75 [expr {-$ring + 0.8}] 5.05
pin s1 metal3 [expr {-$ring}] -1.80 [expr {-$ring + 0.8}] 1.15
pin g2 metal2 [expr {$right + 1.6}] -1.80 [expr {$right + $ring}] 1.25
pin vss metal1 $xa $ya $xb [expr {$ya + 0.42}]

gds write ikalna_pair
quit -noprompt
