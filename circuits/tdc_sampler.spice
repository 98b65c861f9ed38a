.subckt tdc_sampler vdd vss clk y0 y1 y2 y3 y4 y5 y6 y7 y8 s0 s1 s2 s3 s4 s5 s6 s7 s8

* PHASE REGISTER
xs0 clk y0 vss vss vdd vdd s0 sky130_fd_sc_hd__dfxtp_1
xs1 clk y1 vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
xs2 clk y2 vss vss vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
xs3 clk y3 vss vss vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
xs4 clk y4 vss vss vdd vdd s4 sky130_fd_sc_hd__dfxtp_1
xs5 clk y5 vss vss vdd vdd s5 sky130_fd_sc_hd__dfxtp_1
xs6 clk y6 vss vss vdd vdd s6 sky130_fd_sc_hd__dfxtp_1
xs7 clk y7 vss vss vdd vdd s7 sky130_fd_sc_hd__dfxtp_1
xs8 clk y8 vss vss vdd vdd s8 sky130_fd_sc_hd__dfxtp_1

* WIRES
cw_clk clk vss 6f
cw_y0 y0 vss 1f
cw_y1 y1 vss 1f
cw_y2 y2 vss 1f
cw_y3 y3 vss 1f
cw_y4 y4 vss 1f
cw_y5 y5 vss 1f
cw_y6 y6 vss 1f
cw_y7 y7 vss 1f
cw_y8 y8 vss 1f
.ends tdc_sampler
