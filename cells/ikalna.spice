* ikalna top: lna, injector, detector, comparator, kit cells on every control line

.subckt ikalna vdd vss rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q
+ vthp vthn vdet vrep

* control lines
* pd overrides the test controls, and a step reaches the injector only while test_en is high
xbpd pd vss vss vdd vdd pd_i sky130_fd_sc_hd__buf_2
xgen pd test_en vss vss vdd vdd test_en_i sky130_fd_sc_hd__and2b_1
xghi pd test_en att_hi vss vss vdd vdd att_hi_i sky130_fd_sc_hd__and3b_1
xglo pd test_en att_lo vss vss vdd vdd att_lo_i sky130_fd_sc_hd__and3b_1
xbst strobe vss vss vdd vdd strobe_i sky130_fd_sc_hd__buf_2
xbpo pins_on vss vss vdd vdd pins_on_i sky130_fd_sc_hd__buf_2
xbq cmp_q_i vss vss vdd vdd cmp_q sky130_fd_sc_hd__buf_2

xlna vdd vss rfin rfout drain iref pd_i ikalna_lna
xatt vdd vss tport rfin att_hi_i att_lo_i ikalna_att
xdet vdd vss drain test_en_i pins_on_i fdet frep vdet vrep ikalna_det
xcmp vdd vss strobe_i frep fdet vthp vthn test_en_i cmp_q_i ikalna_cmp
.ends ikalna
