.subckt div32 vdd vss clk hold trim0 trim1 trim2 trim3 trim4 div

* HOLD INPUT
xhold hold vss vss vdd vdd held sky130_fd_sc_hd__buf_2
xhold_b held vss vss vdd vdd held_b sky130_fd_sc_hd__inv_1   $ drives the two preset pfets of the retiming
cw_held_b held_b vss 1f

* RELEASE RETIMING
* The retimed reset changes just after a rising clock edge and acts only on the first stage's
* input node, which is not driven while the clock is high. The first stage therefore sees its
* reset before the next falling edge and starts on a whole clock pulse.
* In standby the clock stops high, so held sets the chain without a clock. It holds y of the first
* flip-flop high, which drives sample1 low, and x of the later two high, which drives late and
* reset high at the clock's high level. The release still waits for two rising edges.
* The first stage is only ever cleared, so the count's bit 0 instead adds a rising edge to the
* release when it is low. Both paths take held through sync1 alone, so both decide on the same
* clock edge and differ by exactly one cycle.
xsync1 vdd vss clk held sample1 held_b sync1_x div32_flop wn=0.5 wp=1 wno=0.5 wpo=1   $ small, resolves within a clock period
xsync_late vdd vss clk sample1 late vdd late_x div32_flop wn=0.42 wp=0.84 wno=0.42 wpo=0.84   $ minimum, drives one inverter
xmset_late late_x held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, fights sample1 only until the next clock-high phase
xmlate_p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter into the select
xmlate_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect late_b sample1 trim0 vss vss vdd vdd sample sky130_fd_sc_hd__mux2_1   $ static select, a whole period to settle
xsync2 vdd vss clk sample reset vdd sync2_x div32_flop wn=0.5 wp=1 wno=1 wpo=2     $ stronger output drives all the reset gates
xmset sync2_x held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, fights sample only until the next clock-high phase

* FIRST STAGE
* A TSPC flip-flop whose input node x is pulled low and cut from the supply during reset, so
* that q1 is driven low on every clock pulse and nothing fights.
xm1 x1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ three-high stack charges x within half a period at ss
xm2 x2 reset x1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ reset cut, same width as the stack
xm3 x clk x2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ clock device next to x
xm4 x q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ input pull-down
xm5 x reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset pull-down, not timed
xm6 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ precharge
xm7 y x y1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ evaluate, series pair
xm8 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ evaluate, series pair
xm9 q1 y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ q1 must rise within the clock's high phase
xm10 q1 clk y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ output pull-down, series pair
xm11 y2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ output pull-down, series pair
cw_x x vss 0.5f
cw_y y vss 0.5f

* HOLD OF THE EVALUATE NODES
* In standby the clock stops high, and y of the first stage and of the first retiming flip-flop
* is then driven by nothing. Left to leakage it settles half way and the output stage behind it
* conducts (23 uA at ff). These pull-ups hold y high while reset is asserted, which is also the
* value that y keeps during hold with the clock running, so they fight nothing there.
xmrb_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ local inverter
xmrb_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half the pfet
xmky y reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ off while dividing, only a junction on y
cw_reset_b reset_b vss 1f

* COUNT LOADED DURING HOLD
* The ripple counter counts down and DIV rises where it wraps from 0 to 31. Stages 2 to 5 load the
* inverse of trim1 to trim4, and a low trim0 adds a cycle to the release, so count k puts the first
* DIV edge k cycles before that of count 0. The stages take load, a copy of reset behind two
* inverters, to keep the reset node light.
xmload_p load reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ turns the stages off within a cycle
xmload_n load reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_load load vss 2f

* DIVIDE BY 32
xs2 vdd vss q1 q2 load reset_b trim1 trim1_b s2_x s2_y div32_stage   $ q1 is low throughout hold, and its load stays as it was
xs3 vdd vss q2 q3 load reset_b trim2 trim2_b trim1_b div32_stage_held
xs4 vdd vss q3 q4 load reset_b trim3 trim3_b trim2_b div32_stage_held
xs5 vdd vss q4 q5 load reset_b trim4 trim4_b trim3_b div32_stage_held

* OUTPUT DRIVER
xmd1 q5b q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ light load on the last stage
xmd2 q5b q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ balanced edges
xmd3 div q5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 10 fF of wire and a flip-flop clock pin
xmd4 div q5b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ balanced edges

* WIRE LOADS
cw_reset reset vss 4f
cw_q1 q1 vss 1.5f
cw_q2 q2 vss 1.5f
cw_q3 q3 vss 1.5f
cw_q4 q4 vss 1.5f
cw_q5 q5 vss 1.5f
.ends div32

* TSPC flip-flop with inverted output and an output reset
* Output qb takes the inverse of d at the rising clock edge. A toggle stage feeds qb back to d.
* A low keep holds the evaluate node high through a weak pfet.
* The input node x is a port so that the parent can preset it.
.subckt div32_flop vdd vss clk d qb keep x wn=1 wp=2 wno=1 wpo=2
xm1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}   $ input stage, series pair
xm2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}    $ input stage, series pair
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}     $ input stage pull-down
xm4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}   $ precharge while clk is low
xm5 y x y1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}      $ evaluate, series pair
xm6 y1 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ evaluate, series pair
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w={wpo} l=0.15 ad={0.29*wpo} as={0.29*wpo} pd={2*wpo+0.58} ps={2*wpo+0.58}    $ output pull-up, sized for the load
xm8 qb clk pulldown vss sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*wno+0.58} ps={2*wno+0.58}   $ output pull-down, series pair
xm9 pulldown y vss vss sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*wno+0.58} ps={2*wno+0.58}    $ output pull-down, series pair
xmk y keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ weak pull-up, outlasted by the evaluate pair at the one edge where both act
cw_x x vss 0.5f
cw_y y vss 0.5f
.ends div32_flop

* Toggle stage of the ripple counter, minimum TSPC, whose output takes the inverse of trim while load is high
* This alone sets a stage whose clock is low during hold, where y is precharged, x follows the
* output and the output floats. The device gated by load or load_b sits next to the output in both
* stacks, so that while counting the output sees one junction of an off device, whatever the count.
.subckt div32_stage vdd vss clk q load load_b trim trim_b x y
xm1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ input stage, series pair
xm2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ input stage, series pair
xm3 x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ input stage pull-down
xm4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge while clk is low
xm5 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ evaluate, series pair
xm6 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate, series pair
xm7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ output pull-up
xm8 q clk pulldown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ output pull-down, series pair
xm9 pulldown y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ output pull-down, series pair
xmtrim_p trim_b trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmtrim_n trim_b trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmqp1 q load_b qp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, fights the output stage only until y is set
xmqp2 qp trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xmqn1 q load qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, fights the output stage only until y is set
xmqn2 qn trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
cw_x x vss 0.5f
cw_y y vss 0.5f
.ends div32_stage

* Toggle stage whose clock can be high during hold, where the output stage drives and x floats
* clk_held is the level that the clock takes during hold, the inverse of the previous stage's trim
* bit. Where it is high, y is set to trim and x is held low, through devices gated by that static
* level rather than by the clock itself, so that the counter's clock nodes keep their load.
.subckt div32_stage_held vdd vss clk q load load_b trim trim_b clk_held
xstage vdd vss clk q load load_b trim trim_b x y div32_stage
xmyn1 y load yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, static hold of y
xmyn2 yn trim_b yc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xmyn3 yc clk_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xmyp1 y load_b yp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, static hold of y
xmyp2 yp trim_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmxn1 x load xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, static hold of x
xmxn2 xn clk_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
.ends div32_stage_held
