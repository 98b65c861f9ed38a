.subckt cml2cmos vdd vss inp inn out

* PREAMPLIFIER
* A resistor-loaded pair switches where inp crosses inn, so neither the single-ended shape nor
* the common mode of the CML outputs moves the edges, and it adds only about 12 ps.
xm1 pre inp source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ steers the whole tail with 0.3 V of input
xm2 preb inn source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matches xm1
xrl1 vdd pre sky130_fd_pr__res_generic_po w=1 l=32 mult=1          $ about 1.6 kOhm: 0.7 V swing at 0.45 mA
xrl2 vdd preb sky130_fd_pr__res_generic_po w=1 l=32 mult=1         $ matches xrl1
xrt source vss sky130_fd_pr__res_generic_po w=1 l=28 mult=1        $ about 1.4 kOhm tail: 0.45 mA from the CML common mode

* SELF-BIASED INVERTER
xcc pre coupled sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1          $ 34 fF, about 5 times the inverter input
xrf coupled first vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1  $ about 70 kOhm, holds the inverter at its trip point
xm3 first coupled vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 0.2 mA standing current, wide for delay matching
xm4 first coupled vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ mid-supply trip point

* OUTPUT DRIVER
xm5 second first vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ fan-out of 2, wide for delay matching
xm6 second first vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ twice the nfet
xm7 out second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ 30 fF load in about 25 ps
xm8 out second vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58          $ twice the nfet

* WIRE LOADS
* The load resistors' own capacitance is counted in cw_pre and cw_preb.
cw_pre pre vss 5f
cw_preb preb vss 5f
cw_source source vss 4f
cw_coupled coupled vss 1f
cw_first first vss 1f
cw_second second vss 2f
.ends cml2cmos
