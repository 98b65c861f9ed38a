.subckt dco_buffer vdd vss p n en out

* STANDBY CONTROL
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ local inverter
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half the pfet

* AC COUPLING
* Both tank nodes see the same capacitor and inverter, so the load stays balanced.
xcp p ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1       $ 53 fF, about 5 times the first stage input
xcn n an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1       $ matches xcp

* SELF-BIASED FIRST STAGE
* The feedback resistor holds each inverter at its own trip point, so the tank common mode does not matter.
* Every nfet of the chain is low-threshold. At ss, -40 C and 1.71 V the two standard thresholds add up
* to nearly the supply, so a standard inverter at its trip point has almost no gain and the chain
* stopped at 2.5 GHz. One device type throughout keeps the trip points of the directly coupled stages
* equal. The first stage alone has low-threshold pfets as well, because it sets its own trip point
* and must amplify the least tank swing that mismatch leaves at ss and -40 C, about 0.23 V a side.
* In standby the feedback opens and the input is pulled to vss, so each inverter rests with its
* output high and draws no current. The switches sit off the signal path.
xrp ap fp vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1   $ about 70 kOhm, high-pass corner well below 1 GHz
xrn an fn vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1   $ matches xrp
xsfp fp bp en enb vdd vss dco_buffer_switch
xsfn fn bn en enb vdd vss dco_buffer_switch
xmop ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standby pull-down, minimum load on ap
xmon an enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmop
xm1p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38       $ divides at 3.43 GHz from 0.15 V a side at ss and -40 C
xm2p bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=0.35 ad=1.102 as=1.102 pd=8.18 ps=8.18       $ shortest lvt pfet, twice the nfet
xm1n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38       $ matches xm1p
xm2n bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=0.35 ad=1.102 as=1.102 pd=8.18 ps=8.18       $ matches xm2p

* SECOND STAGE
* Also coupled through a capacitor and self-biased: at ss the first stage's small swing would
* otherwise leave this stage with a duty cycle far from 50 %.
xc2p bp bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1       $ 20 fF, about 5 times the inverter input
xc2n bn bn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1       $ matches xc2p
xr2p bp2 gp vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1  $ about 70 kOhm
xr2n bn2 gn vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1  $ matches xr2p
xsgp gp cp en enb vdd vss dco_buffer_switch
xsgn gn cn en enb vdd vss dco_buffer_switch
xmo2p bp2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standby pull-down
xmo2n bn2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmo2p
xm3p cp bp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ fan-out of 2 into the third stage
xm4p cp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ mid-supply trip point
xm3n cn bn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ matches xm3p
xm4n cn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ matches xm4p

* OUTPUT DRIVER
xm7p dp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ fan-out of 2 along the chain
xm8p dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ twice the nfet
xm7n dn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ dummy that loads cn like xm7p loads cp
xm8n dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ dummy that loads cn like xm8p loads cp
xm9 out dp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ drives the divider clock, about 25 fF
xm10 out dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ twice the nfet

* WIRE LOADS
cw_ap ap vss 1f
cw_an an vss 1f
cw_bp2 bp2 vss 0.5f
cw_bn2 bn2 vss 0.5f
cw_cp cp vss 1f
cw_cn cn vss 1f
cw_dn dn vss 1f
cw_out out vss 3f
cw_enb enb vss 1f
.ends dco_buffer

* Feedback switch of a self-biased stage, in series with its bias resistor
.subckt dco_buffer_switch a b en enb vdd vss
xmn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ carries no dc current, a few kOhm beside 70 kOhm
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes mid-supply where the nfet is weak
.ends dco_buffer_switch
