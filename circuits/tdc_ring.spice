.subckt tdc_ring vdd vss sw gate reset reset_b nb y0 y1 y2 y3 y4 y5 y6 y7 y8

* CONTROL BUFFERS
xmgate_bp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gate inverter, turns the nine low-band headers off
xmgate_bn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; gate inverter, n side
xmgate_onp gate_on gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gate inverter, drives the nine low-band footers
xmgate_onn gate_on gate_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; gate inverter, n side
xmsw_bp sw_b sw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; band NAND, TIN side, the TIN inverter's pull-up
xmsw_gp sw_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; band NAND, gate side, cuts the nine 9 um high-band headers off with the low band
xmsw_gn sw_b gate sw_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pull-down, wide so ring 2's high band is on early in its window
xmsw_bn sw_mid sw vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pull-down, TIN at the rail so its stack node stays low when the gate cuts the stack and does not lift TIN through the channel
xmsw_hold sw_mid gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the stack node low while the gate is off
xmsw_onp sw_up gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series pull-up of the band NOR, wide for the same early restart
xmsw_onp2 sw_on sw_b sw_up vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; series pull-up
xmsw_up_hold sw_up gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the stack node high while the gate is off
xmsw_onn sw_on sw_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; band NOR, TIN side, the TIN inverter's pull-down
xmsw_ogn sw_on gate_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; band NOR, gate side, cuts the high-band footers as gate_on cuts the low band

* TAIL
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=27 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nb_tdc mirror, 27 x 50 uA, well above the low-band current so the footers set it

* Each stage is one inverter with the feed-forward from y[k-3], and the band is set on the stage's own
* header node up and footer node dn. A long header and footer always conduct while the ring runs and set fL.
* In the high band a wide header and footer, gated by TIN with their sources on the rails, add the current
* for fH. Both nodes are therefore driven in either band and keep no charge from the band before.
* The high-band gates come from a NAND and a NOR of TIN and the gate, so that the gate cuts both bands
* itself and ring 2 stops when QE1 falls, not when TIN AND QE1 has passed the and2_2 and a TIN inverter.

* In standby every stage is cut from its rails and a reset device holds each node at the level it would have
* with a single edge about to leave node 0, so the stopped ring has one operating point and restarts cleanly.
* A small hold puts each header and footer node at the level the stage's conducting input devices give it.
* Stages 1 and 2 see one high and one low input across the wrap of the feed-forward, so their holds differ.

* STAGE 0
xmpa0 y0 y8 up0 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna0 y0 y8 dn0 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx0 y0 y6 up0 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx0 y0 y6 dn0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp0 up0 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn0 dn0 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp0 up0 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn0 dn0 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu0 up0 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, low as a conducting pfet joins it to the low output
xmhd0 dn0 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset0 y0 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y0 y0 vss 1.5f

* STAGE 1
xmpa1 y1 y0 up1 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna1 y1 y0 dn1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx1 y1 y7 up1 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx1 y1 y7 dn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp1 up1 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn1 dn1 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp1 up1 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn1 dn1 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu1 up1 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd1 dn1 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, high as the feed-forward nfet joins it to the high output
xmreset1 y1 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y1 y1 vss 1.5f

* STAGE 2
xmpa2 y2 y1 up2 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna2 y2 y1 dn2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx2 y2 y8 up2 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx2 y2 y8 dn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp2 up2 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn2 dn2 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp2 up2 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn2 dn2 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu2 up2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, low as a conducting pfet joins it to the low output
xmhd2 dn2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset2 y2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y2 y2 vss 1.5f

* STAGE 3
xmpa3 y3 y2 up3 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna3 y3 y2 dn3 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx3 y3 y0 up3 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx3 y3 y0 dn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp3 up3 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn3 dn3 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp3 up3 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn3 dn3 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu3 up3 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd3 dn3 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset3 y3 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y3 y3 vss 1.5f

* STAGE 4
xmpa4 y4 y3 up4 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna4 y4 y3 dn4 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx4 y4 y1 up4 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx4 y4 y1 dn4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp4 up4 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn4 dn4 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp4 up4 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn4 dn4 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu4 up4 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd4 dn4 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset4 y4 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y4 y4 vss 1.5f

* STAGE 5
xmpa5 y5 y4 up5 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna5 y5 y4 dn5 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx5 y5 y2 up5 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx5 y5 y2 dn5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp5 up5 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn5 dn5 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp5 up5 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn5 dn5 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu5 up5 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd5 dn5 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset5 y5 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y5 y5 vss 1.5f

* STAGE 6
xmpa6 y6 y5 up6 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna6 y6 y5 dn6 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx6 y6 y3 up6 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx6 y6 y3 dn6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp6 up6 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn6 dn6 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp6 up6 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn6 dn6 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu6 up6 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd6 dn6 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset6 y6 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y6 y6 vss 1.5f

* STAGE 7
xmpa7 y7 y6 up7 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna7 y7 y6 dn7 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx7 y7 y4 up7 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx7 y7 y4 dn7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp7 up7 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn7 dn7 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp7 up7 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn7 dn7 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu7 up7 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd7 dn7 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset7 y7 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, odd nodes high
cw_y7 y7 vss 1.5f

* STAGE 8
xmpa8 y8 y7 up8 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.22 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; main drive, l=0.22 for matching and flicker where fH allows
xmna8 y8 y7 dn8 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; main drive, half the pfet width
xmpx8 y8 y5 up8 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.22 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; feed-forward from y[k-3], half the main drive
xmnx8 y8 y5 dn8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.22 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feed-forward from y[k-3], near the main nfet width
xmgp8 up8 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-band header, long so fL follows the process as the stage does
xmgn8 dn8 gate_on tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; low-band footer, half the header
xmbp8 up8 sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; high-band header, sets fH with the stage
xmbn8 dn8 sw_on vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; high-band footer, half the header
xmhu8 up8 reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the header node
xmhd8 dn8 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level of the footer node
xmreset8 y8 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standby level, even nodes low
cw_y8 y8 vss 1.5f

* WIRES
cw_tail tail vss 4f
cw_gate gate_b vss 6f
cw_gate_on gate_on vss 6f
cw_sw sw_on vss 6f
cw_swb sw_b vss 6f
cw_sw_mid sw_mid vss 1f
cw_sw_up sw_up vss 1f
.ends tdc_ring
