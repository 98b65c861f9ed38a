.subckt tdc_qegen vdd vss ref y0 en qe dclk1 dclk2 count_open

* WINDOW
* The arming flip-flop is held clear in standby, so QE1 stays low while ring 1 is stopped.
xclear stop_b en vss vss vdd vdd clear_b sky130_fd_sc_hd__and2_1
xarm ref vdd clear_b vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xmpd_first a_first armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input stage, stacked pfet
xmpc_first x_first y0 a_first vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input clock, open while clk low
xmnd_first x_first armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x falls when d is high
xmpp_first z_first y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge while clk low
xmne_first z_first x_first b_first vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; evaluate stack
xmnc_first b_first y0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; evaluate foot
xmpo_first qb_first z_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; second stage, pulls up when z evaluates low
xmno_first qb_first y0 c_first vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; second stage clock stack
xmnz_first c_first z_first vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; second stage pull-down
xmpq_first first qb_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output inverter, static drive off the held node
xmnq_first first qb_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output inverter, n half the p
xmhold_first qb_first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, minimum, fights nothing as the stopped ring holds y0 low
* The second flip-flop keeps its inverted, dynamic output, which the ring refreshes every period.
* Both dynamic outputs are pulled to their idle level while en is low, since the stopped ring refreshes neither.
xmpd_second a_second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input stage, stacked pfet
xmpc_second x_second y0 a_second vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input clock, open while clk low
xmnd_second x_second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x falls when d is high
xmpp_second z_second y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge while clk low
xmne_second z_second x_second b_second vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; evaluate stack
xmnc_second b_second y0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; evaluate foot
xmpo_second stop_b z_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; second stage, pulls up when z evaluates low
xmno_second stop_b y0 c_second vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; second stage clock stack
xmnz_second c_second z_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; second stage pull-down
xmhold_second stop_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, minimum, fights nothing as the stopped ring holds y0 low
* QE1 drives about 45 um of gate, most of it ring 2's band control, so it takes the 4x drive.
xqe armed stop_b vss vss vdd vdd qe sky130_fd_sc_hd__and2_4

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
* The stage-2 counter's clock latch stays open from QE1 rising to the first delay stage after QE1 falls,
* about 0.5 ns, which ring 2's run-on has ended by and which leaves the 3-bit ripple time before DCLK2.
* In standby the latch is held open, so its keeper follows the stopped ring instead of keeping either state.
xopen qe_b settle_early en vss vss vdd vdd count_open sky130_fd_sc_hd__nand3_1

* WIRES
cw_armed armed vss 1f
cw_first first vss 1f
cw_stop stop_b vss 1.5f
cw_clear clear_b vss 1f
cw_qe qe vss 2f
cw_count_open count_open vss 2f
.ends tdc_qegen
