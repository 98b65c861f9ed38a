.subckt tdc_pulse vdd vss ref div force_hi force_lo en tin

* EDGE FLIP-FLOPS
* REF sets TIN and a DIV edge clears it. The DIV flip-flop clears itself after a gate delay,
* so each REF edge pairs with the DIV edge after it whatever order the loop starts in.
* Both flip-flops are held clear while en is low, so standby has one operating point.
xup ref vdd up_reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xdown div vdd down_clear_b vss vss vdd vdd down sky130_fd_sc_hd__dfrtp_1

* CLEARS
xup_reset down en vss vss vdd vdd up_reset_b sky130_fd_sc_hd__and2b_1
xdown_delay down vss vss vdd vdd down_late sky130_fd_sc_hd__dlygate4sd1_1
xdown_clear down_late en vss vss vdd vdd down_clear_b sky130_fd_sc_hd__and2b_1

* OUTPUT, FORCING AND STANDBY
* TIN falls from DIV through the clear's inverter and the a31o, not through the REF flip-flop's
* reset, whose delay moved with REF's level by 2.8 ps near the lock point. The REF flip-flop is
* low before the clear ends, as the DIV flip-flop's own clear takes the delay gate as well.
xup_clear down vss vss vdd vdd up_clear_b sky130_fd_sc_hd__inv_1
xopen force_lo vss vss vdd vdd open sky130_fd_sc_hd__inv_1
xmerge up open up_clear_b force_hi vss vss vdd vdd raw sky130_fd_sc_hd__a31o_1
xtin raw en vss vss vdd vdd tin sky130_fd_sc_hd__and2_4

* WIRES
cw_up up vss 1f
cw_down down vss 1f
cw_up_clear up_clear_b vss 1f
cw_up_reset up_reset_b vss 1f
cw_down_clear down_clear_b vss 1f
.ends tdc_pulse
