.subckt tdc_ring vdd vss sw gate reset reset_b nb y0 y1 y2 y3 y4 y5 y6 y7 y8

* CONTROL BUFFERS
xmgate_bp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gate inverter, turns the nine 12 um headers off within about 150 ps
xmgate_bn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; gate inverter, n side
xmgate_onp gate_on gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gate inverter, drives nine 6 um footers
xmgate_onn gate_on gate_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; gate inverter, n side
xmsw_bp sw_b sw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TIN inverter, drives nine 6 um switches
xmsw_bn sw_b sw vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; TIN inverter, n side
xmsw_onp sw_on sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TIN inverter, drives nine 3 um switches
xmsw_onn sw_on sw_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; TIN inverter, n side

* TAIL
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=27 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nb_tdc mirror, 27 x 50 uA, starves lightly

* In standby every stage is cut from its rails and a reset device holds each node at the level it would have
* with a single edge about to leave node 0, so the stopped ring has one operating point and restarts cleanly.

* STAGE 0
xmpa0 y0 y8 up0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna0 y0 y8 dn0 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx0 y0 y6 up0 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx0 y0 y6 dn0 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps0 hp0 sw_b up0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb0 y0 y8 hp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx0 y0 y6 hp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb0 y0 y8 hn0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx0 y0 y6 hn0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns0 hn0 sw_on dn0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp0 up0 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn0 dn0 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset0 y0 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y0 y0 vss 1.5f

* STAGE 1
xmpa1 y1 y0 up1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna1 y1 y0 dn1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx1 y1 y7 up1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx1 y1 y7 dn1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps1 hp1 sw_b up1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb1 y1 y0 hp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx1 y1 y7 hp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb1 y1 y0 hn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx1 y1 y7 hn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns1 hn1 sw_on dn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp1 up1 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn1 dn1 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset1 y1 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y1 y1 vss 1.5f

* STAGE 2
xmpa2 y2 y1 up2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna2 y2 y1 dn2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx2 y2 y8 up2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx2 y2 y8 dn2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps2 hp2 sw_b up2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb2 y2 y1 hp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx2 y2 y8 hp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb2 y2 y1 hn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx2 y2 y8 hn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns2 hn2 sw_on dn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp2 up2 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn2 dn2 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset2 y2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y2 y2 vss 1.5f

* STAGE 3
xmpa3 y3 y2 up3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna3 y3 y2 dn3 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx3 y3 y0 up3 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx3 y3 y0 dn3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps3 hp3 sw_b up3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb3 y3 y2 hp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx3 y3 y0 hp3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb3 y3 y2 hn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx3 y3 y0 hn3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns3 hn3 sw_on dn3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp3 up3 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn3 dn3 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset3 y3 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y3 y3 vss 1.5f

* STAGE 4
xmpa4 y4 y3 up4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna4 y4 y3 dn4 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx4 y4 y1 up4 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx4 y4 y1 dn4 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps4 hp4 sw_b up4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb4 y4 y3 hp4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx4 y4 y1 hp4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb4 y4 y3 hn4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx4 y4 y1 hn4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns4 hn4 sw_on dn4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp4 up4 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn4 dn4 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset4 y4 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y4 y4 vss 1.5f

* STAGE 5
xmpa5 y5 y4 up5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna5 y5 y4 dn5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx5 y5 y2 up5 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx5 y5 y2 dn5 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps5 hp5 sw_b up5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb5 y5 y4 hp5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx5 y5 y2 hp5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb5 y5 y4 hn5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx5 y5 y2 hn5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns5 hn5 sw_on dn5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp5 up5 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn5 dn5 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset5 y5 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y5 y5 vss 1.5f

* STAGE 6
xmpa6 y6 y5 up6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna6 y6 y5 dn6 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx6 y6 y3 up6 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx6 y6 y3 dn6 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps6 hp6 sw_b up6 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb6 y6 y5 hp6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx6 y6 y3 hp6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb6 y6 y5 hn6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx6 y6 y3 hn6 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns6 hn6 sw_on dn6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp6 up6 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn6 dn6 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset6 y6 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y6 y6 vss 1.5f

* STAGE 7
xmpa7 y7 y6 up7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna7 y7 y6 dn7 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx7 y7 y4 up7 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx7 y7 y4 dn7 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps7 hp7 sw_b up7 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb7 y7 y6 hp7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx7 y7 y4 hp7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb7 y7 y6 hn7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx7 y7 y4 hn7 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns7 hn7 sw_on dn7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp7 up7 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn7 dn7 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset7 y7 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y7 y7 vss 1.5f

* STAGE 8
xmpa8 y8 y7 up8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low-band drive, l=0.18 for flicker since 0.3 misses fH
xmna8 y8 y7 dn8 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; low-band drive, half the pfet width
xmpx8 y8 y5 up8 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.18 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; feed-forward from y[k-3], half the main drive
xmnx8 y8 y5 dn8 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.18 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; feed-forward from y[k-3], near the main nfet width
xmps8 hp8 sw_b up8 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; TIN switch, twice the width it feeds
xmpb8 y8 y7 hp8 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; high-band drive, twice the low band for fH = 2 fL
xmpbx8 y8 y5 hp8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band feed-forward
xmnb8 y8 y7 hn8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; high-band drive, twice the low band for fH = 2 fL
xmnbx8 y8 y5 hn8 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; high-band feed-forward
xmns8 hn8 sw_on dn8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TIN switch, twice the width it feeds
xmgp8 up8 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; stage header, own to the stage so no shared rail charge keeps the ring running
xmgn8 dn8 gate_on tail vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stage footer, half the header as the tail starves this side
xmreset8 y8 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y8 y8 vss 1.5f

* WIRES
cw_tail tail vss 4f
cw_gate gate_b vss 6f
cw_gate_on gate_on vss 6f
cw_sw sw_on vss 6f
cw_swb sw_b vss 6f
.ends tdc_ring
