.subckt tdc_qegen vdd vss ref y0 qe dclk1 dclk2

* WINDOW
xarm ref vdd stop_b vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xfirst y0 armed vss vss vdd vdd first sky130_fd_sc_hd__dfxtp_1
xsecond y0 first vss vss vdd vdd second stop_b sky130_fd_sc_hd__dfxbp_1
xqe armed stop_b vss vss vdd vdd qe sky130_fd_sc_hd__and2_2

* SAMPLING CLOCKS
* DCLK1 follows the edge that caught ARMED, so the stage-1 count always ends one period before QE1 does.
* It lands about 600 ps after that edge, once the 5-bit ripple has settled and before the next edge reaches bit 0.
xdelay1 first vss vss vdd vdd first_late sky130_fd_sc_hd__dlygate4sd1_1
xdclk1 first_late vss vss vdd vdd dclk1 sky130_fd_sc_hd__clkdlybuf4s25_1
* DCLK2 waits out the last stage-2 edge, which can come just before QE1 falls, the ring's run-on from
* its floating rails and the 3-bit ripple, about 1 ns in all.
xqe_b qe vss vss vdd vdd qe_b sky130_fd_sc_hd__inv_1
xsettle qe_b vss vss vdd vdd settle_early sky130_fd_sc_hd__clkdlybuf4s50_1
xsettle_late settle_early vss vss vdd vdd settle sky130_fd_sc_hd__clkdlybuf4s50_1
xdclk2 settle vss vss vdd vdd dclk2 sky130_fd_sc_hd__buf_2

* WIRES
cw_armed armed vss 1f
cw_stop stop_b vss 1.5f
cw_qe qe vss 2f
.ends tdc_qegen
