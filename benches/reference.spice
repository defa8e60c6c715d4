* bench reference from a pmos mirror

.subckt bench_iref vdd iref pd
* the diode is the tester's and runs from a copy of vdd to keep its current out of the supply figures
esup sup 0 vdd 0 1
bset pgate 0 i = 100u * max(0, min(1, 1 - v(pd) / v(vdd)))
xdiode pgate pgate sup sup sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* off: the mirror's gate pulled to vdd
xinvp pdb pd sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb pd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff pgate pdb sup sup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref
