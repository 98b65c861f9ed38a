.subckt tdc vdd vss ref div force_hi force_lo en nb d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 t2

* ENABLE
* With en low both rings are cut from their rails and reset, QE1 and TIN stay low, and the converter is static.
xenable en vss vss vdd vdd en_on sky130_fd_sc_hd__buf_2
xreset en_on vss vss vdd vdd reset sky130_fd_sc_hd__inv_2

* INPUT PULSE
xpulse vdd vss ref div force_hi force_lo en_on tin tdc_pulse

* FREQUENCY CONTROL
* Ring 2 follows TIN only inside QE1, so the DIV edge never reaches its switches while it holds.
* Ring 1 takes TIN through the same gate, so both rings switch band at the same instant.
xcontrol1 tin en_on vss vss vdd vdd sw1 sky130_fd_sc_hd__and2_2
xcontrol2 tin qe vss vss vdd vdd sw2 sky130_fd_sc_hd__and2_2

* PHASE-0 BUFFERS
* The counter and the phase register both read node 0 through one buffer, so a node held near mid-supply when QE1 closes is decided once and the two words agree.
* The first stage is a Schmitt trigger, so a held node 0 that moves a little when the ring restarts gives no extra count.
xmschmitt1p1 up1 ring1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Schmitt stack, the input load of an inv_2
xmschmitt1p2 clock1_b ring1_0 up1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Schmitt stack
xmschmitt1pf up1 clock1_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis feedback, minimum for about 0.2 V
xmschmitt1n1 dn1 ring1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; Schmitt stack
xmschmitt1n2 clock1_b ring1_0 dn1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; Schmitt stack
xmschmitt1nf dn1 clock1_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis feedback, minimum for about 0.2 V
xmdrive1p clock1 clock1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the counter, phase register and QE clocks
xmdrive1n clock1 clock1_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; drive, n side
xmschmitt2p1 up2 ring2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Schmitt stack, the input load of an inv_2
xmschmitt2p2 clock2_b ring2_0 up2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Schmitt stack
xmschmitt2pf up2 clock2_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis feedback, minimum for about 0.2 V
xmschmitt2n1 dn2 ring2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; Schmitt stack
xmschmitt2n2 clock2_b ring2_0 dn2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; Schmitt stack
xmschmitt2nf dn2 clock2_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis feedback, minimum for about 0.2 V
xmdrive2p clock2 clock2_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the counter, phase register and QE clocks
xmdrive2n clock2 clock2_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; drive, n side

* STAGE 1
xring1 vdd vss sw1 en_on reset en_on nb ring1_0 ring1_1 ring1_2 ring1_3 ring1_4 ring1_5 ring1_6 ring1_7 ring1_8 tdc_ring
xcount1 vdd vss clock1 dclk1 d1_0 d1_1 d1_2 d1_3 d1_4 tdc_counter

* QUANTIZATION ERROR
xqegen vdd vss ref clock1 en_on qe dclk1 dclk2 count_open tdc_qegen

* STAGE 2
xring2 vdd vss sw2 qe reset en_on nb ring2_0 ring2_1 ring2_2 ring2_3 ring2_4 ring2_5 ring2_6 ring2_7 ring2_8 tdc_ring
xcount2 vdd vss clock2 count_open dclk2 c2_0 c2_1 c2_2 t2 tdc_counter2
xsample vdd vss dclk2 clock2 ring2_1 ring2_2 ring2_3 ring2_4 ring2_5 ring2_6 ring2_7 ring2_8 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 tdc_sampler

* RING LOAD MATCHING
* Ring 1 carries a copy of ring 2's phase register, so both rings run at the same frequency. Its clock is
* held high, as ring 2's register clock is through most of each window, so the copy never switches.
xdummy vdd vss vdd clock1 ring1_1 ring1_2 ring1_3 ring1_4 ring1_5 ring1_6 ring1_7 ring1_8
+ dummy_0 dummy_1 dummy_2 dummy_3 dummy_4 dummy_5 dummy_6 dummy_7 dummy_8 tdc_sampler
* Ring 2's register clock falls late in each window and then loads ring 2 more, so two drains of off
* devices make up the difference, trimmed against ring 2's periods inside the QE1 windows.
xmtrim4 ring1_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, its drain trims ring 1's load
xmtrim5 ring1_5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, next to node 4 so a rising and a falling edge share the trim

* CLOCK LOADS
* Each clock's load sets where QE1, DCLK1 and the counters' edges fall after its phase-0 edge, and the
* converter's timing rests on 35.6 fF on clock1 and 6 fF on clock2.
xcload1 clock1 vss sky130_fd_pr__cap_mim_m3_1 w=3.88 l=3.88 mf=1 ; about 32.5 fF, with the copy's phase-0 pin the 35.6 fF of clock1
xcload2 clock2 vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 mf=1 ; about 6 fF

* WIRES
cw_tin tin vss 8f
cw_sw1 sw1 vss 4f
cw_sw2 sw2 vss 4f
cw_en_on en_on vss 10f
cw_reset reset vss 8f
cw_qe qe vss 4f
cw_dclk1 dclk1 vss 4f
cw_dclk2 dclk2 vss 6f
cw_ring1 ring1_0 vss 1f
cw_ring2 ring2_0 vss 1f
cw_clock1 clock1 vss 3f
cw_clock2 clock2 vss 3f
cw_nb nb vss 5f
.ends tdc
