.subckt cml_div2 vdd vss inp inn nb en ip in qp qn

* STANDBY CONTROL
* The tails take their gate through a transmission gate that a pull-down replaces in standby,
* as in the oscillator core, because a switch in series with a tail would take its headroom.
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ local inverter
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ half the pfet
xmg_n nb en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ carries no dc current
xmg_p nb enb tail_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xmg_n
xmoff tail_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds both tails off

* CLOCK COUPLING
* The tank sits near mid-supply, which leaves the bias-unit tail no headroom under the clock
* pair. The clock is therefore AC-coupled onto a common mode of about 1.25 V, so the tail
* node stays above the 0.4 V that the mirrored tail needs.
xcp inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1            $ about 100 fF, twice the two clock gates
xcn inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1             $ matches xcp
xrp ckp clock_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=1 mult=1   $ about 7 kOhm: corner near 200 MHz, settles in 4 ns
xrn ckn clock_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=1 mult=1   $ matches xrp
xmh vdd enb divider_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cuts the divider in standby, under 1 kOhm beside 100 kOhm
xrt divider_top clock_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=5 mult=1   $ divider top, about 30 kOhm
xrb clock_cm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 mult=1  $ divider bottom, about 70 kOhm: 1.25 V, 18 uA
xmd vss clock_cm vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ about 200 fF of gate, holds clock_cm
* In standby the divider's top is cut, and pull-downs give it, clock_cm and both clock nodes a level. Without
* them they hang from resistors alone, and the operating point found them at -201 V.
xmcm clock_cm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standby pull-down, a few kOhm beside 70 kOhm
xmtop divider_top enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standby pull-down of the divider's top, off while dividing

* MASTER AND SLAVE
* The master is open while inp is high and gives the 0 and 180 degree phases. The slave is open
* while inn is high, so its outputs follow a quarter of the output period later. The slave feeds
* the master inverted, which makes the pair divide by two.
xmaster vdd vss ckp ckn qn qp ip in tail_gate cml_div2_latch
xslave vdd vss ckn ckp ip in qp qn tail_gate cml_div2_latch

* WIRE LOADS
cw_ip ip vss 3f
cw_in in vss 3f
cw_qp qp vss 3f
cw_qn qn vss 3f
cw_nb nb vss 2f
cw_tail_gate tail_gate vss 3f
cw_enb enb vss 1f
cw_ckp ckp vss 2f
cw_ckn ckn vss 2f
.ends cml_div2

* CML D latch: open while ck is high, holding while ckb is high
* The load resistors set most of the quadrature error under mismatch: a 1 % step in one of
* them moves two phase spacings by about 0.25 ps.
.subckt cml_div2_latch vdd vss ck ckb dp dn qp qn nb
xrp vdd qp vss sky130_fd_pr__res_high_po_5p73 l=7.5 mult=1      $ about 500 Ohm: 0.6 V swing at 1.2 mA, widest high_po for matching
xrn vdd qn vss sky130_fd_pr__res_high_po_5p73 l=7.5 mult=1      $ matches xrp
xm1 qn dp sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 50 uA/um, low overdrive for gain and tail headroom
xm2 qp dn sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ matches xm1
xm3 qn qp hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ loop gain about 2 while holding
xm4 qp qn hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ matches xm3
xm5 sense ck tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ switches the tail with the tank swing, wide for matching at 0.9 V of swing
xm6 hold ckb tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matches xm5
xm7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 12 bias units, 1.2 mA
cw_qp qp vss 1f
cw_qn qn vss 1f
cw_tail tail vss 2f
.ends cml_div2_latch
