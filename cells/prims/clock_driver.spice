* clock_driver: static divide-by-two and non-overlapping chopper phases, one finger a device
* Every nfet is drawn at L 0.18. At ff, -40 C, 1.98 V the kit's L 0.15 nfet_01v8
* stops ngspice's direct operating point even on two inverters in a row, and
* the gmin-stepping fallback then drops every .nodeset that sets the divider state.
* The static benches set the state on master, slave, nor1 and nor2, so the layout labels them.
.subckt clock_driver clk p1 p1b p2 p2b vdd vss

* local clocks
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1
xclkbb_n clkbb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xclkbb_p clkbb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1

* master latch, transparent while clk is low
* D is taken from slave_fb rather than slave, which puts three inverters in
* the toggle loop against the overlap of clkb and clkbb
xmaster_in_n master clkb slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xmaster_in_p master clkbb slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
xmaster_b_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xmaster_b_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1
xmaster_fb_n master_fb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xmaster_fb_p master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1
xmaster_hold_n master clkbb master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xmaster_hold_p master clkb master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1

* slave latch, transparent while clk is high
xslave_in_n slave clkbb master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_in_p slave clkb master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
xslave_b_n slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_b_p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1
xslave_fb_n slave_fb slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_fb_p slave_fb slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1
xslave_hold_n slave clkb slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_hold_p slave clkbb slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1

* complement of the slave, taken from master_fb through a transmission gate
* of its own as the slave takes master_b, so that both NOR inputs switch one
* gate after clk; with slave_b and slave_fb, one inverter apart, the phase
* widths differed by twice that inverter's delay
xslave_n_in_n slave_n clkbb master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_n_in_p slave_n clkb master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
xslave_n_hold_n slave_n clkb slave_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_n_hold_p slave_n clkbb slave_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1

* an inverter that loads slave_n as slave_b's inverter loads slave, its output unused
xslave_n_load_n slave_n_load slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xslave_n_load_p slave_n_load slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1

* cross-coupled nor pair, phase 1 while slave is high
xnor1_n_in nor1 slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xnor1_n_delay nor1 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xnor1_p_in nor1_stack slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1
xnor1_p_delay nor1 delay2 nor1_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1
xnor2_n_in nor2 slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xnor2_n_delay nor2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 mult=1 m=1
xnor2_p_in nor2_stack slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1
xnor2_p_delay nor2 delay1 nor2_stack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1

* phase 1 arm
xnor1_b_n nor1_b nor1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 mult=1 m=1
xnor1_b_p nor1_b nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1
xp1_n p1 nor1_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 mult=1 m=1
xp1_p p1 nor1_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=1 m=1
xnor1_bb_n nor1_bb nor1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 mult=1 m=1
xnor1_bb_p nor1_bb nor1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1
xp1b_n p1b nor1_bb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 mult=1 m=1
xp1b_p p1b nor1_bb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=1 m=1

* phase 1 delay
* Only the falling edge of delay1 sets the gap, so only the nfet is long.
xdelay1_n delay1 nor1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult=1 m=1
xdelay1_p delay1 nor1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
xdelay1_cap delay1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1

* phase 2 arm
xnor2_b_n nor2_b nor2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 mult=1 m=1
xnor2_b_p nor2_b nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1
xp2_n p2 nor2_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 mult=1 m=1
xp2_p p2 nor2_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=1 m=1
xnor2_bb_n nor2_bb nor2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 mult=1 m=1
xnor2_bb_p nor2_bb nor2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1
xp2b_n p2b nor2_bb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 mult=1 m=1
xp2b_p p2b nor2_bb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=1 m=1

* phase 2 delay
xdelay2_n delay2 nor2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult=1 m=1
xdelay2_p delay2 nor2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
xdelay2_cap delay2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
.ends
