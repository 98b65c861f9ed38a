.subckt cml2cmos vdd vss inp inn en out

* STANDBY CONTROL
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ local inverter
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half the pfet

* PREAMPLIFIER
* A resistor-loaded pair switches where inp crosses inn, so the common mode and the single-ended
* shape of the CML outputs do not move the edges. The inverter below slices preb away from the middle
* of its swing, so the tail current sets the edge time: the tail is wide high_po, because 1.6 % of
* generic poly mismatch moved one phase by about 1 ps.
xm1 pre inp source vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ switches fully with the divider swing, wide for offset
xm2 preb inn source vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ matches xm1
xrl1 vdd pre vss sky130_fd_pr__res_high_po_5p73 l=9.3 mult=1      $ about 600 Ohm: 0.9 V swing at 1.5 mA, widest high_po for matching
xrl2 vdd preb vss sky130_fd_pr__res_high_po_5p73 l=9.3 mult=1     $ matches xrl1
xrt source tail vss sky130_fd_pr__res_high_po_5p73 l=9.8 mult=1   $ about 660 Ohm, two in parallel: 1.5 mA from the CML common mode
xrt2 source tail vss sky130_fd_pr__res_high_po_5p73 l=9.8 mult=1  $ matches xrt
xmt tail en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tail switch, about 25 Ohm

* SELF-BIASED INVERTER
* Only preb is converted, which leaves two inverters to the output. The bias resistor's time
* constant must stay near 3 ns, or the coupled node needs more than 10 ns to settle at start-up.
xcc preb coupled sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=1    $ about 150 fF, three times the inverter input
* In standby the pfet's header opens and first is pulled low, and the bias resistor then takes
* coupled low too, so nothing conducts. The switches sit outside the feedback path, because a
* switch in series with the bias resistor added its own mismatch and swing-dependent resistance
* and raised the quadrature error under mismatch.
xrf coupled first vss sky130_fd_pr__res_xhigh_po_0p69 l=5 mult=1   $ about 16 kOhm: 3 ns time constant, wide for matching
xm3 first coupled vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ times the output's rising edge, wide for its trip-point matching
xm4 first coupled header vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ trip point near 0.75 V
xmh header enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ header of the untimed edge, under a tenth of xm4's resistance
xmoff first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standby pull-down, off while running

* OUTPUT DRIVER
xm5 out first vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ falling edge only, which is not timed
xm6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ times the rising output into 30 fF

* WIRE LOADS
cw_pre pre vss 5f
cw_preb preb vss 5f
cw_source source vss 4f
cw_coupled coupled vss 1f
cw_first first vss 2f
cw_header header vss 1f
cw_enb enb vss 1f
.ends cml2cmos
