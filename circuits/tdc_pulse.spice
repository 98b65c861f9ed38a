.subckt tdc_pulse vdd vss ref div force_hi force_lo en tin

* EDGE FLIP-FLOPS
* REF sets TIN and a DIV edge clears it. The DIV flip-flop clears itself after a gate delay,
* so each REF edge pairs with the DIV edge after it whatever order the loop starts in.
xup ref vdd up_clear_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xdown div vdd down_clear_b vss vss vdd vdd down sky130_fd_sc_hd__dfrtp_1

* CLEARS
xup_clear down vss vss vdd vdd up_clear_b sky130_fd_sc_hd__inv_1
xdown_delay down vss vss vdd vdd down_late sky130_fd_sc_hd__dlygate4sd1_1
xdown_clear down_late vss vss vdd vdd down_clear_b sky130_fd_sc_hd__inv_1

* OUTPUT, FORCING AND STANDBY
xopen force_lo vss vss vdd vdd open sky130_fd_sc_hd__inv_1
xmerge up open force_hi vss vss vdd vdd raw sky130_fd_sc_hd__a21o_1
xtin raw en vss vss vdd vdd tin sky130_fd_sc_hd__and2_4

* WIRES
cw_up up vss 1f
cw_down down vss 1f
cw_up_clear up_clear_b vss 1f
cw_down_clear down_clear_b vss 1f
.ends tdc_pulse
