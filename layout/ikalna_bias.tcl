load ikalna_bias -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# move a placed cell so that the centre of its box lands on (x, y)
proc centre {name x y} {
    select cell $name
    set b [box values]
    set llx [expr {$x - ([lindex $b 2] - [lindex $b 0]) * 0.0025}]
    set lly [expr {$y - ([lindex $b 3] - [lindex $b 1]) * 0.0025}]
    move to ${llx}um ${lly}um
    select clear
}

proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    centre $name $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# mirror row: dummy, mb, dummy at one pitch, each a 3 um finger of M1
device sky130_fd_pr__nfet_01v8 dummy_left 0 0 w 3 l 0.15 nf 1 guard 0
device sky130_fd_pr__nfet_01v8 mb 1 0 w 3 l 0.15 nf 1 guard 0
device sky130_fd_pr__nfet_01v8 dummy_right 2 0 w 3 l 0.15 nf 1 guard 0

# switches
device sky130_fd_pr__nfet_01v8 mpd 3.3 0 w 1 l 0.15 nf 1 guard 0
device sky130_fd_pr__nfet_01v8 mn2 4.3 0 w 1 l 0.15 nf 1 guard 0
device sky130_fd_pr__pfet_01v8 mp2 6.2 0 w 2 l 0.15 nf 1 guard 1

# rb lies above the row, its iref end on the left
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rb w 0.35 l 4.6 guard 0
select cell rb
rotate 90
select clear
centre rb 3.6 3.3

# substrate ring
set ring {{-1.8 -3.1 9.0 -2.6} {-1.8 4.0 9.0 4.5} {-1.8 -3.1 -1.3 4.5} {8.5 -3.1 9.0 4.5}}
set core {{-1.635 -2.935 8.835 -2.765} {-1.635 4.165 8.835 4.335}
          {-1.635 -2.935 -1.465 4.335} {8.665 -2.935 8.835 4.335}}
foreach r $ring { rect psubdiff {*}$r; rect locali {*}$r; rect metal1 {*}$r }
foreach r $core { rect psubdiffcont {*}$r; rect viali {*}$r }

# dummies: gate, source and drain to the ring
rect metal1 -0.335 -2.6 0.335 1.89
rect metal1 1.665 -2.6 2.335 1.89

# mb source to the left dummy
rect metal1 0.335 -1.5 0.895 1.5

# mb gate to drain at both ends, and iref up to rb
rect metal1 1.105 1.5 1.335 3.425
rect metal1 0.855 1.66 1.335 1.89
rect metal1 1.105 -1.66 1.335 -1.5
rect metal1 0.855 -1.89 1.335 -1.66

# mpd drain to mb drain on metal2
rect metal1 1.09 -0.16 1.35 0.16
rect metal1 2.95 -0.16 3.21 0.16
rect via1 1.09 -0.13 1.35 0.13
rect via1 2.95 -0.13 3.21 0.13
rect metal2 1.06 -0.16 3.24 0.16

# mpd and mn2 sources to the ring, between the lower gate contacts
rect metal1 3.405 -0.5 4.195 0.5
rect metal1 3.6 -2.6 4.0 -0.5

# pd to the three switch gates
rect metal1 3.155 0.66 3.445 2.5
rect metal1 4.155 0.66 4.445 2.5
rect metal1 6.055 1.205 6.345 2.5
rect metal1 3.155 2.3 6.345 2.5

# lower gate contacts of the switches are left open, so they are grown to the minimum metal area
rect metal1 3.155 -0.97 3.445 -0.66
rect metal1 4.155 -0.97 4.445 -0.66
rect metal1 6.055 -1.52 6.345 -1.205

# vg2 between mn2 and mp2 drains
rect metal1 4.405 -0.2 6.095 0.2

# mp2 source to its well tap
rect metal1 6.305 -0.2 7.135 0.2
rect viali 6.905 -0.085 7.075 0.085

# g1 end of rb, drawn again in the top cell for its label
rect metal1 7.1 3.175 7.5 3.425

# ports
pin vdd 1 metal1 6.6 -0.1 6.8 0.1
pin vss 2 metal1 -1.7 0.2 -1.4 0.4
pin iref 3 metal2 2.0 -0.1 2.2 0.1
pin pd 4 metal1 5.0 2.35 5.2 2.45
pin g1 5 metal1 7.2 3.2 7.4 3.4
pin vg2 6 metal1 5.0 -0.1 5.2 0.1

select top cell
gds write ikalna_bias.gds
quit -noprompt
