.subckt tdc_counter vdd vss clk dclk q0 q1 q2 q3 q4

* BIT 0
xmp1_0 a0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TSPC input stage, stacked pfet
xmp2_0 x0 clk a0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pfet of the input stage
xmn1_0 x0 o0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls x low when D is high
xmp3_0 z0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of the evaluate node
xmn2_0 z0 x0 b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate stack
xmn3_0 b0 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock foot of the evaluate stack
xmp4_0 o0 z0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output pull-up, drives the register and carry
xmn4_0 o0 clk c0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output clock stack
xmn5_0 c0 z0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-down
xmpc_0 carry1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carry inverter, next bit steps when this one falls
xmnc_0 carry1 o0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carry inverter, drives the next clock
xreg0 dclk o0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cw_o0 o0 vss 1f

* BIT 1
xmp1_1 a1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TSPC input stage, stacked pfet
xmp2_1 x1 carry1 a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pfet of the input stage
xmn1_1 x1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls x low when D is high
xmp3_1 z1 carry1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of the evaluate node
xmn2_1 z1 x1 b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate stack
xmn3_1 b1 carry1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock foot of the evaluate stack
xmp4_1 o1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output pull-up, drives the register and carry
xmn4_1 o1 carry1 c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output clock stack
xmn5_1 c1 z1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-down
xmpc_1 carry2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carry inverter, next bit steps when this one falls
xmnc_1 carry2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carry inverter, drives the next clock
xreg1 dclk o1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
cw_o1 o1 vss 1f

* BIT 2
xmp1_2 a2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TSPC input stage, stacked pfet
xmp2_2 x2 carry2 a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pfet of the input stage
xmn1_2 x2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls x low when D is high
xmp3_2 z2 carry2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of the evaluate node
xmn2_2 z2 x2 b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate stack
xmn3_2 b2 carry2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock foot of the evaluate stack
xmp4_2 o2 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output pull-up, drives the register and carry
xmn4_2 o2 carry2 c2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output clock stack
xmn5_2 c2 z2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-down
xmpc_2 carry3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carry inverter, next bit steps when this one falls
xmnc_2 carry3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carry inverter, drives the next clock
xreg2 dclk o2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
cw_o2 o2 vss 1f

* BIT 3
xmp1_3 a3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TSPC input stage, stacked pfet
xmp2_3 x3 carry3 a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pfet of the input stage
xmn1_3 x3 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls x low when D is high
xmp3_3 z3 carry3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of the evaluate node
xmn2_3 z3 x3 b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate stack
xmn3_3 b3 carry3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock foot of the evaluate stack
xmp4_3 o3 z3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output pull-up, drives the register and carry
xmn4_3 o3 carry3 c3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output clock stack
xmn5_3 c3 z3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-down
xmpc_3 carry4 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carry inverter, next bit steps when this one falls
xmnc_3 carry4 o3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carry inverter, drives the next clock
xreg3 dclk o3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
cw_o3 o3 vss 1f

* BIT 4
xmp1_4 a4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TSPC input stage, stacked pfet
xmp2_4 x4 carry4 a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock pfet of the input stage
xmn1_4 x4 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls x low when D is high
xmp3_4 z4 carry4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of the evaluate node
xmn2_4 z4 x4 b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate stack
xmn3_4 b4 carry4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock foot of the evaluate stack
xmp4_4 o4 z4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output pull-up, drives the register and carry
xmn4_4 o4 carry4 c4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output clock stack
xmn5_4 c4 z4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-down
xmpc_4 spare o4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carry inverter, next bit steps when this one falls
xmnc_4 spare o4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carry inverter, drives the next clock
xreg4 dclk o4 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
cw_o4 o4 vss 1f

* WIRES
cw_clk clk vss 1f
cw_dclk dclk vss 3f
.ends tdc_counter
