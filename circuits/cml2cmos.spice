.subckt cml2cmos vdd vss inp inn out

* PREAMPLIFIER
* A resistor-loaded pair switches where inp crosses inn, so the common mode and the single-ended
* shape of the CML outputs do not move the edges.
xm1 pre inp source vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ switches fully with the divider swing, light load on its outputs
xm2 preb inn source vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ matches xm1
xrl1 vdd pre vss sky130_fd_pr__res_high_po_2p85 l=9.3 mult=1      $ about 1.2 kOhm: 0.9 V swing, high_po for its matching
xrl2 vdd preb vss sky130_fd_pr__res_high_po_2p85 l=9.3 mult=1     $ matches xrl1
xrt source vss sky130_fd_pr__res_generic_po w=2 l=30 mult=1       $ about 720 Ohm tail: 0.77 mA from the CML common mode

* SELF-BIASED INVERTER
* Only preb is converted, which leaves two inverters to the output. The bias resistor's time
* constant must stay near 3 ns, or the coupled node needs more than 10 ns to settle at start-up.
xcc preb coupled sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1        $ about 75 fF, three times the inverter input
xrf coupled first vss sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=1  $ about 31 kOhm: 3 ns time constant, wide for matching
xm3 first coupled vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ times the output's rising edge, wide for delay matching
xm4 first coupled vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ trip point near 0.75 V

* OUTPUT DRIVER
xm5 out first vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ falling edge only, which is not timed
xm6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ times the rising output into 30 fF

* WIRE LOADS
cw_pre pre vss 5f
cw_preb preb vss 5f
cw_source source vss 4f
cw_coupled coupled vss 1f
cw_first first vss 2f
.ends cml2cmos
