.subckt tdc vdd vss ref div force_hi force_lo nb d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8

* INPUT PULSE
xpulse vdd vss ref div force_hi force_lo tin tdc_pulse

* STAGE 1
xring1 vdd vss tin vdd nb ring1_0 ring1_1 ring1_2 ring1_3 ring1_4 ring1_5 ring1_6 ring1_7 ring1_8 tdc_ring
xcount1 vdd vss ring1_0 dclk1 d1_0 d1_1 d1_2 d1_3 d1_4 tdc_counter

* QUANTIZATION ERROR
xqegen vdd vss ref ring1_0 qe dclk1 dclk2 tdc_qegen

* STAGE 2
xring2 vdd vss tin qe nb ring2_0 ring2_1 ring2_2 ring2_3 ring2_4 ring2_5 ring2_6 ring2_7 ring2_8 tdc_ring
xcount2 vdd vss ring2_0 dclk2 c2_0 c2_1 c2_2 count2_3 count2_4 tdc_counter
xsample vdd vss dclk2 ring2_0 ring2_1 ring2_2 ring2_3 ring2_4 ring2_5 ring2_6 ring2_7 ring2_8 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 tdc_sampler

* RING LOAD MATCHING
* Stage 1 carries a dummy phase register and stage 2 dummy QE flip-flop clocks, so both rings see the same load and run at the same frequency.
xdummy_sample vdd vss vss ring1_0 ring1_1 ring1_2 ring1_3 ring1_4 ring1_5 ring1_6 ring1_7 ring1_8 dummy_0 dummy_1 dummy_2 dummy_3 dummy_4 dummy_5 dummy_6 dummy_7 dummy_8 tdc_sampler
xdummy_first ring2_0 vss vss vss vdd vdd dummy_first sky130_fd_sc_hd__dfxtp_1
xdummy_second ring2_0 vss vss vss vdd vdd dummy_second dummy_second_b sky130_fd_sc_hd__dfxbp_1

* WIRES
cw_tin tin vss 8f
cw_qe qe vss 4f
cw_dclk1 dclk1 vss 4f
cw_dclk2 dclk2 vss 6f
cw_ring1 ring1_0 vss 3f
cw_ring2 ring2_0 vss 3f
cw_nb nb vss 5f
.ends tdc
