.subckt dco_core vdd vss p n en nb

* CROSS-COUPLED PAIRS
* Low-threshold pairs, because standard devices stack past the supply and leave the
* tail mirror nothing. The tail sits near 0.2 V at tt.
xmp1 p n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 80 um, common mode near vdd/2
xmp2 n p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmp1
xmn1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 40 um, small vgs at 2 mA
xmn2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmn1

* TAIL
xmt tail gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=44 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 44 x 100 uA, about 7 mW with the tail near triode

* STANDBY
* The switch sits in the tail gate line rather than in series with the tail,
* because the tail has no headroom to spare.
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; local inverter for the pull-down
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        ; half the pfet, trip point near mid-supply
xmg_n nb en gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; transmission gate, carries no dc current
xmg_p nb enb gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; matches xmg_n, passes nb at any corner
xmoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; holds the tail off in standby

* FIXED TANK CAPACITANCE
* Three kinds share the fixed part, because their capacitance moves in different
* directions with threshold and temperature: NMOS inverted from vss, PMOS inverted
* from vdd, and PMOS in accumulation with its well at vss. Short gates keep the
* channel Q high. The accumulation devices return their charge through the well
* taps, so the layout must tap their well closely.
xmfn1 vss p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=108 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; with the coil, centres the range on 3.2 GHz
xmfn2 vss n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=108 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmfn1
xmfp1 vdd p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 m=54 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; shorter for the slower holes, rises at ff
xmfp2 vdd n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 m=54 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmfp1
xmfa1 vss p vss vss sky130_fd_pr__pfet_01v8 w=5 l=0.2 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; balances xmfp1, rises at ss and cold
xmfa2 vss n vss vss sky130_fd_pr__pfet_01v8 w=5 l=0.2 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmfa1
.ends dco_core
