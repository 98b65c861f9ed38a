.subckt tdc_pulse vdd vss ref div force_hi force_lo tin

* EDGE FLIP-FLOPS
xup ref vdd clear_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xdown div vdd clear_b vss vss vdd vdd down sky130_fd_sc_hd__dfrtp_1

* DELAYED CLEAR
* The clear is delayed so that a late flip-flop is still reset when both edges nearly coincide.
xboth up down vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xclear_delay both vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd1_1
xclear both_late vss vss vdd vdd clear_b sky130_fd_sc_hd__inv_1

* OUTPUT AND FORCING
xopen down force_lo vss vss vdd vdd open sky130_fd_sc_hd__nor2_1
xmerge up open force_hi vss vss vdd vdd raw sky130_fd_sc_hd__a21o_1
xtin raw vss vss vdd vdd tin sky130_fd_sc_hd__buf_4

* WIRES
cw_up up vss 1f
cw_down down vss 1f
cw_clear clear_b vss 1.5f
.ends tdc_pulse
