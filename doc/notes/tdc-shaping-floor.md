# Converter shaping held down by a white floor

## Symptom

In the converter bench at tt before the counter's clock latch (the run that gave 13.2 dB/decade, two 256-sample records, schematic), setting the one slipped counter word right still left a shaping slope of 24.8 dB/decade. The second record, which had no slipped or flagged word, gave 22.3 dB/decade on its own. The in-band noise was 0.48 ps against 0.116 ps for the ideal converter at the same frequencies and seeds. Below 4 MHz the error spectrum was flat, where the ideal converter's falls by 40 dB/decade.

## Cause

A flat floor is white error referred to TIN, which the converter does not shape. We added white TIN noise to the ideal converter model at eight pairs of seeds and got 30.4, 27.6, 25.6 and 20.9 dB/decade for 1, 1.5, 2 and 3 ps rms, so the records carry about 2.3 ps rms.

Ring 1's low-band period spread 1.28 ps rms over the periods that began 1.5 to 2.5 ns after the DIV edge, and 0.15 ps over those that began later. Each band switch therefore leaves a phase error. The converter's tail bias line was ruled out. In a 12-sample converter run, a 3.6 pF MIM capacitor on `nb` cut its kick at each window from 25 mV to 4 mV, and the period spread stayed at 1.7 to 2.1 ps.

The time step sets only part of the error. We switched a single ring to the high band through the pulse generator and its and2_2 control gate, for seeded widths of 4 to 6 ns every 10 ns (single-ring switch test, tt, schematic, 27 cycles with the last 23 fitted). The ring's phase just before each switch-on was read from its 18 node-edge sequences, each extrapolated from its last edge at the low-band period, and the advance per cycle was fitted against the widths. The residue, referred to TIN, was:

| Transient setting | Residue (ps rms) | Time points (relative) |
|---|---|---|
| trap, 25 ps, bypass (bench) | 2.5 to 3.0 | 1 |
| trap, 10 ps, no bypass | 1.7 | 2.4 |
| trap, 5 ps, no bypass | 1.85 | 4.7 |
| trap, 2.5 ps, no bypass | 1.85 | 9.4 |

With seed 11 and 36 fitted cycles the residue was 3.1 ps at 25 ps and 2.1 ps at 5 ps. Held in the low band under the same REF and DIV edges, the ring's advance per cycle spread 0.5 ps at 25 ps, so the error arises at the switches. The earlier figures (5.5 ps at 25 ps) were read from the Fourier angle of the ring-phase track at the REF edges. On these runs that reading gave 3.4 to 4.4 ps and ranked the 10 ps step below the 25 ps one.

About 2 ps of the residue therefore belongs to the circuit and does not shrink with the step. It has two sources:

- The common sources of each stage's high-band pair (hp and hn) float while the band is off. At switch-on they sat anywhere from 1.0 to 1.84 V (hp) and from 0.02 to 0.8 V (hn), depending on the ring's recent history. The phase step at switch-on spread 1.6 ps referred to TIN and followed the summed charge of those nodes (correlation −0.74 and +0.62 at a 10 ps step), and the two sums leave 0.9 ps of it. The step at switch-off spread 0.8 to 1.0 ps.
- TIN is cleared through the REF flip-flop's reset, so its fall after DIV depends on whether REF is still high. Over DIV delays of 4.7 to 5.3 ns the width error moved by 2.8 ps peak to peak (pulse generator alone, 2.5 ps step). REF falls at 5 ns, which is the lock point.

At 25 ps most of the numerical error is in the TIN fall. Its width error against the 2.5 ps run was 1.9 to 2.4 ps rms at 25 ps and 0.3 ps at 10 ps.

The run with the counter's clock latch (`signoff sim signoff/pll.toml tdc --corner tt`, two 256-sample records) gave 24.4 dB/decade and an in-band noise of 1.45 ps, with no slipped or flagged word. Its errors were 1.66 and 1.46 LSB rms in the two records against 0.86 for the ideal converter, with single samples up to 6.4 LSB. Those come in threes (for example +3.0, −6.4, +3.6), which is one stage-2 total read 3 to 4 states away from the ring's own crossings and not carried into the next window. Device bypass is not their cause: in a 32-sample run at tt with the latch, the error was 1.09 LSB rms with bypass and 2.07 without it. They are words whose node 0 lags node 1 when ring 2 stops, now read with node 0 switched (note "Stage-2 word with node 0 behind node 1"); with them decoded so, the same records give 20.8 dB/decade, because their errors were high-pass.

## Fix

No transient setting brings the residue near 1 ps, because the circuit's own part is about 2 ps. At 25 ps, PWL corners every 20 ps for 0.9 ns after each DIV edge cut the width error to 0.5 ps for 37 % more time points, and corners every 40 ps (18 % more) gave 1.9 ps with seed 7 but 3.5 ps with seed 11. Gear (maxord 2) at 20 and 25 ps, trtol = 1, xmu = 0.3, chgtol = 1e-16 and a 20 ps trapezoidal step all gave 2.7 to 4.1 ps. reltol = 1e-4 gave 2.0 ps for 1.9 times the points. Band-control edges sharpened from 210 and 155 ps to 80 and 62 ps (10 to 90 %) left the residue at 3.5 ps with 1 % more points. Device bypass costs accuracy at 10 ps (3.1 against 1.7 ps).

Clearing TIN directly from the DIV flip-flop, with an a31o_1 whose third input is `up_clear_b`, held the width error within ±0.16 ps over the same DIV delays, but the ring's residue stayed at 1.9 to 2.0 ps. Placing the band switches between the high-band pairs and the output keeps hp and hn at their rails, but hp then swings with the output in the high band, and fL rose by 9 % while fH fell by 25 %. The band switch needs internal nodes that sit at a defined level while the band is off, with the ring resized to keep fL and fH.

## Pulse generator and band switch forms

The pulse generator now clears TIN through an a31o from the DIV flip-flop's clear, and both of its flip-flops are held clear while `en` is low. On its own at a 2.5 ps step, with two and2_2 loads, its width error moved by 0.10 ps peak to peak over DIV delays of 4.7 to 5.3 ns, against 2.87 ps before (tt, schematic). TIN now ends about 100 ps earlier for the same DIV delay, 130 ps after it instead of 232 ps.

Four ring forms without a floating node were tried in the single-ring switch test at a 10 ps step (tt, schematic, seed 7, 27 cycles with the last 23 fitted unless noted).

| Ring | fL, fH at tt (GHz) | Residue (ps rms) |
|---|---|---|
| switches in the high-band sources, as built | 0.659, 1.356 | 1.72 |
| switches between the high-band pairs and the output | 0.732, 1.018 | not run |
| high-band gates through transmission gates from the stage input | 1.02, 1.02 | not run |
| high-band gates from a NAND and a NOR of TIN and the node two stages back | 0.659, 1.359 | 7.47 |
| band switch at the stages' common foot | 0.650, 1.353 | 1.63 |

A transmission gate in front of the high-band gates delays them by about a stage, and the high band then adds no speed. A NAND of the node two stages back has the polarity of the stage input, but its path forms a second, non-inverting loop around the ring. After each switch-on the spacing of the ring's edges then settled with a time constant of about 0.35 ns, and the spread of the edge periods 0.5 ns after the switch was 5.5 ps against 0.33 ps before. Two other sizings of that form gave 9.6 and 13.5 ps in 12-cycle runs.

The foot form has one inverter a stage with the feed-forward from three stages back, all at l = 0.22 um. In the low band the stages' common foot takes the nb_tdc mirror and a long device in parallel, and in the high band a 15 um nfet driven by TIN pulls it towards vss. Every device has its gate on a driven node and its source on a rail or on the stage's own header or footer. With a 40 um band switch the foot fell to vss in the high band, took about 2 ns to recover after TIN fell, and the residue was 2.2 ps. The long device makes the low-band current follow the process, so fH - fL stayed at 0.540 GHz at ss (fL 0.539, fH 1.079 GHz, LSB 102.8 ps), where the mirror alone gave 0.491 GHz.

Its residue was 1.63 and 2.06 ps at seeds 7 and 11, against 1.72 and 2.01 ps for the built ring. It did not follow the foot's level at switch-on (correlation +0.01 and -0.10) or the width of the cycle before, so the charge of the floating nodes is not the cause of the residue, and about 2 ps of each switch's phase step remains open. The foot form also matched worse. In the mismatch run (`signoff sim signoff/pll.toml tdc_match --corner tt --samples 10`, schematic) its worst stage-2 gain error was 1.56 %, with a mean of +0.45 % over the ten samples, against 0.65 % and +0.06 % for the built ring with the same pulse generator. Its stages carry about 1.86 um2 of gate against 1.96 um2, and the foot of ring 2 falls to vss between windows, which likely makes ring 2 fast at each restart. The built ring is therefore kept, and the band switch without floating nodes is open. A next form could keep the built ring's sizes and return hp and hn to the stage's rails through minimum devices while TIN is low, so that they start every window from the same level. The switch test and the mismatch run judge such a form in about 15 CPU minutes.

## Floor on the redesigned converter

With the foot form of the ring above, which was not kept, and TIN cleared from the DIV side, the converter bench (`signoff sim signoff/pll.toml tdc --corner tt`, two 256-sample records after 30 warm-up cycles, schematic) gave 12.2 dB/decade against 33.7 for the ideal converter at the same fL and fH (estimator spread 2.3 dB), and an in-band noise of 2.70 ps against 0.30 ps. The words differed from the ideal converter on the same input and ring phases by 0.34 LSB rms, against the ideal's own 0.95 LSB. Of that, the white error referred to TIN was 4.25 ps rms (0.053 LSB), the first-order part 0.21 LSB rms, and three stage-2 words stood about one state behind the phase that ring 2 resumed from, which gives the rest. The stage-2 gain error was 0.40 % and the hold error 0.0063 period rms, above the plan's 0.005. The floor is therefore set by stage 2's first-order error and by white error in ring 1, neither of which the foot form removed. The built ring with the present pulse generator has not had a 256-sample record outside CI. In a 64-sample run of the previous circuits with the same bench, the white error was 3.2 ps, the first-order part 0.15 LSB and the hold error 0.0021 period.

## High-band sources held while the band is off

Holding hp and hn at a rail while TIN is low makes the high-band pairs conduct in the low band, so no such hold keeps fL. The form tried keeps the built ring's sizes and adds, in each stage, a minimum pfet from hp to the stage's header with its gate on the buffered TIN and a minimum nfet from hn to the stage's footer with its gate on the inverted TIN. The header and footer were chosen because the TIN switches join hp and hn to those nodes, so a hold there should leave the smallest step at switch-on. With hp held near vdd, the high-band pfet pair pulls up whenever its gate is low, and the hold device feeds it. The same holds for the nfet pair on the footer side. fH did not move, but fL rose by 31 % at tt. Holding at vdd and vss, at vdd and the footer, and through 4 and 10 um long hold devices all raised fL too. The 10 um devices raised it more than the 4 um ones, probably because their channel charge on hp is passed to the output at every cycle.

The figures come from the ring-only deck of the converter bench (fL, fH) and the single-ring switch test at a 10 ps step with the present pulse generator (tt, schematic, 27 cycles with the last 23 fitted), and from the mismatch run (`signoff sim signoff/pll.toml tdc_match --corner tt --samples 10`, schematic). Every run used the same script and seeds for both rings.

| Ring | fL, fH at tt (GHz) | fL, fH at ss (GHz) | fL, fH at ff (GHz) | Residue, seeds 7 and 11 (ps rms) | Stage-2 gain error, worst, mean, sigma (%) |
|---|---|---|---|---|---|
| built, hp and hn floating | 0.6586, 1.3556 | 0.5051, 1.0537 | 0.8828, 1.7956 | 2.00, 1.67 | 0.65, +0.06, 0.36 |
| minimum holds to header and footer | 0.8597, 1.3558 | 0.6505, 1.0539 | 1.1619, 1.7960 | 1.44, 1.93 | 1.46, +0.05, 0.70 |
| minimum holds to vdd and vss | 0.9372, 1.3558 | not run | not run | not run | not run |
| minimum hold to vdd, footer hold | 0.8808, 1.3558 | not run | not run | not run | not run |
| 4 um long holds to header and footer | 0.6934, 1.3558 | not run | not run | not run | not run |
| 10 um long holds to header and footer | 0.7329, 1.3558 | not run | not run | not run | not run |

The minimum holds did not bring hp and hn to their rails at switch-on either. Seed 7 put hp 0.49 V below the header and hn 0.35 V above the footer, since the pairs draw charge from them at every low-band cycle. The residue did not fall beyond the spread between the two seeds. The mismatch run got worse. The built ring is kept. With the present pulse generator, its residue was 2.00 and 1.67 ps at seeds 7 and 11, where the table of ring forms above, made with the earlier pulse generator, gives 1.72 and 2.01 ps. A source that is to sit at a defined level while its band is off needs its pair's gates held off as well, or a switch on the output side. Both of those forms were tried above.

## Band set on each stage's own rails

The third form tried has one inverter a stage with the feed-forward from y[k-3], at l = 0.22 um, with 3.6 and 1.8 um main devices and 1.8 and 1.5 um feed-forward devices. Each stage keeps its own header node and footer node. A long header (5/0.5 um, gated by the inverted gate) and a long footer to the mirror tail (2.5/0.5 um) feed them whenever the ring runs, and set fL. In the high band a 9 um pfet from vdd to the header node, gated by the inverted TIN, and a 4.5 um nfet from the footer node to vss, gated by the buffered TIN, add the current for fH. The band control therefore drives only gates, every source sits on a rail, the tail or the stage's own header or footer, and the header and footer nodes are driven in both bands.

In standby the ring is cut from its rails as before, and a minimum hold puts each header and footer node at the level that the stage's conducting input devices give it. The feed-forward wraps around node 0, so stages 1 and 2 have one input high and one low in standby. The first holds put every header at vdd and every footer at vss, where they fought the conducting devices of those two stages, and node 1 sat at 0.48 V and node 2 at 0.10 V. The headers of stages 0 and 2 are now held low and the footer of stage 1 high. A single ring entering standby from two different histories ended with every node on the same rail within 1 mV (tt, schematic). The standby bench (`signoff sim signoff/pll.toml standby --corner tt`, schematic) gave 513 state nodes set, none differing, and 0.036 uA from vdd.

The figures below come from the ring-only deck of the converter bench (fL, fH), the same deck with each ring on its own supply (ring current, averaged over whole cycles), the single-ring switch test at a 10 ps step with the present pulse generator (tt, 27 cycles with the last 23 fitted) and the mismatch run (`signoff sim signoff/pll.toml tdc_match --corner tt --samples 10`), all on the schematic. Every run used the same script and seeds for both rings. Sigma is taken over the ten samples without the one-sample correction.

| Ring | fL, fH at tt (GHz) | fL, fH at ss (GHz) | fL, fH at ff (GHz) | Residue, seeds 7 and 11 (ps rms) | Stage-2 gain error, worst, mean, sigma (%) | High-band ring current at tt and ff (mA) |
|---|---|---|---|---|---|---|
| built, hp and hn floating | 0.6586, 1.3556 | 0.5051, 1.0537 | 0.8828, 1.7956 | 2.00, 1.67 | 0.65, +0.06, 0.36 | 0.712, 0.949 |
| band on each stage's rails | 0.6571, 1.3643 | 0.5134, 1.0912 | 0.8574, 1.7439 | 1.33, 1.54 | 0.61, +0.07, 0.30 | 0.684, 0.902 |

The new ring spreads less over the process than the built one. Its fH lies 3.6 % above the built ring's at ss and 2.9 % below it at ff, probably because its long low-band devices, which also conduct in the high band, follow the corners less than the short ones. The header and footer nodes recover quickly. In the switch test at seed 7 the low-band edge spacing was within 0.4 ps of its steady value from 0.25 ns after TIN fell, and the stage-0 header and footer, read at the same ring phase in every cycle, were within 1 mV of their steady levels from the second low-band cycle (11 and 70 mV off in the first). After switch-on the high-band spacing settled within 0.5 ns. The header node at switch-on spans 1.46 to 1.81 V, which follows the ring's phase at that instant and not its history.

The residue fell by 0.1 to 0.7 ps, about the spread between the seeds, and other sizings of the same form gave 0.9 to 1.5 ps. About 1.3 to 1.5 ps of each switch's phase step therefore remains without any floating node.

The mean of the mismatch run moves by 0.1 to 0.3 % with small changes. The same sizes without the standby holds gave 0.97, +0.31 and 0.36 % in the same run. Without mismatch (`--samples 0`) they gave +0.365 %, against +0.221 % with the holds and +0.163 % for the built ring. In all three, ring 2's periods that began 0.6 to 0.8 ns after QE1 rose were 0.3 to 0.4 % shorter than ring 1's (733.2 against 736.2 ps for this ring, 734.6 against 736.6 ps for the built one), so ring 2 runs fast once its restart has settled, and the counted periods mix that with the slow restart. Setting ring 1's eight node loads in the converter to 2.53 fF instead of 2.6 fF moved the no-mismatch figure of the ring without holds from +0.365 % to -0.036 %. The mean is therefore set by the rings' load matching in the converter to within a few hundredths of a femtofarad, and the 2.6 fF loads should be checked again with this ring.

Two further draws of ten samples each (`--seed 2` and `--seed 3`) gave 1.12, +0.28 and 0.44 % and 0.60, +0.27 and 0.35 % for this ring, against 0.90, +0.03 and 0.46 % and 1.22, +0.03 and 0.46 % for the built ring. Over the thirty samples the spread is 0.37 % rms against 0.43 % for the built ring, so the worst sample of a draw says little, but ring 2 runs 0.21 % fast against 0.04 % for the built ring, and the mean lies outside ±0.15 % on two of the three draws. With ring 1's node loads at 2.56 fF in a copy of the converter, the first draw gave 0.62, -0.08 and 0.29 %.

A larger sizing with 1.3 times every width at l = 0.23 um (fL, fH 0.6545, 1.3532 GHz at tt, and fH 4.5 % low at ff) gave residues of 0.87 and 1.08 ps but matched worse, with 1.24, -0.49 and 0.42 %. Its ring 2 restarts more slowly. The periods that began 0.4 to 0.6 ns after QE1 rose were 747 ps against ring 1's 742 ps, and without mismatch it gave -0.433 %. Ring 2's header and footer nodes are cut from the rails between windows, as the built ring's are. In the no-mismatch run of the kept sizes without the holds they drifted to 1.25 to 1.48 V and to -0.06 to +0.03 V before each restart. They were back at their running levels about 0.4 ns after QE1 rose.

In the converter this form failed. The clean-clone CI run of commit 44dc408, which had this ring and ring 1's node loads at 2.56 fF, gave in the converter bench (`tdc`, tt, two 256-sample records, schematic) 39 flagged samples against none for the built ring, 32 words whose stage-2 counter and phase register disagreed, 110 words one or more states away from the phase that ring 2 resumed from, and a word error of 7.25 LSB rms against the ideal converter's 0.85. The white error referred to TIN fell to 1.91 ps and the shaping slope read 34.4 dB/decade, but the stage-2 words were not usable. The whole-transistor loop (`loop`, tt) settled at 19.4 ps, with the model replaying the recorded words at 19.0 ps and the free-running model at 2.5 ps, so the words and not the loop set that error. The mismatch run in the same CI gave 0.62 % worst of ten.

The single-ring switch test and the mismatch run do not exercise ring 2's stop at the end of each QE1 window or the counter and phase register that read it, and no converter record was made before the CI run. The records of that run show the cause. In this form QE1 switches off only the long low-band header and footer, while the wide high-band devices see it only through the and2_2 that makes ring 2's TIN and the cell's TIN inverters, so ring 2 runs on at its full high-band rate after QE1 falls. Its nodes crossed mid-supply a median of 10 times after QE1 fell, the last at 446 ps (95th percentile 670 ps), and its first two-state interval over 125 ps came 359 ps after the fall. The built ring, whose QE1-gated header carries both bands, crossed 5 times, the last at 250 ps, and slowed at 136 ps. In both rings the counter and toggle agreed with the phase register whenever four or more crossings followed node 0's last edge, and often missed that edge with fewer. With this form more states followed a missed edge than the decode mends: 19 words one ring period (17 states) away and 20 more flags at phase indices 13 and 14. Without those 19 period slips the word error was 1.12 LSB rms, against 0.45 for the built ring. The figures come from the CI run's two 256-sample records, read with the converter bench's own functions (schematic, tt). Why the counter loses an edge as early as 250 to 300 ps after QE1 falls, when its clock latch is to close later, is not settled, because the records hold neither ring 2's TIN nor the counter's internal nodes. The built ring was restored. The next form takes the high-band control inside the cell from a NAND of TIN and the gate, so that QE1 switches off both bands as directly as the built header does, and passes a 32-sample converter record (`make tdc-step`) before it goes into the converter.

## Band set on each stage's own rails, with the gate in the band control

In this form the high-band gates come from a NAND and a NOR inside the cell, so that QE1 switches off ring 2's wide header and footer itself and not through the and2_2 that makes ring 2's TIN. The NAND of TIN and the gate drives the nine 9 um high-band headers. The NOR of its output and the inverted gate drives the nine 4.5 um high-band footers. Ring 1's gate is `en_on`, so both rings keep one cell. A minimum device holds each stack node while the gate is off.

The gate-side devices and the gate inverter put about 45 um of gate on QE1. From the and2_2 that made QE1 before, its rise took 448 ps (10 to 90 %) against 261 ps for the built ring, and ring 2 restarted late in each window. QE1 now comes from an and2_4, and the NAND's pull-down stack and the NOR's pull-up stack are wider, so that ring 2's high band is on earlier in each window. Ring 1's eight node loads in the converter are trimmed from 2.56 to 2.52 fF, because ring 2's settled period in the windows came out 0.3 % short of ring 1's once its restart was fast.

| Device | Size | Gate | Role |
|---|---|---|---|
| QE1 gate | and2_4 | ARMED and STOP_B | drives the gate devices of ring 2 |
| NAND pull-up, TIN side | 4 / 0.15 um | TIN | the former TIN inverter's pull-up |
| NAND pull-up, gate side | 18 / 0.15 um | gate | cuts the high-band headers with the low band |
| NAND pull-down, two in series | 8 / 0.15 um each | TIN over gate | turns the high-band headers on early in the window |
| NOR pull-up, two in series | 12 / 0.15 um each | inverted gate over NAND output | turns the high-band footers on early in the window |
| NOR pull-down, TIN side | 2.6 / 0.15 um | NAND output | the former TIN inverter's pull-down |
| NOR pull-down, gate side | 8 / 0.15 um | inverted gate | cuts the high-band footers with the low band |
| Stack holds | 0.42 / 0.15 um | inverted gate, gate | hold the stack nodes while the gate is off |
| Ring 1 node loads | 2.52 fF | | stand in for the phase register on ring 2 |

The figures below are all at tt on the schematic. The timing columns come from the mismatch deck without mismatch (`signoff sim signoff/pll.toml tdc_match --corner tt --samples 0`), rerun with ring 2's control nodes written out, as the median over its eleven QE1 windows. The mismatch columns come from `signoff sim signoff/pll.toml tdc_match --corner tt --samples 10`, with sigma taken over the ten samples without the one-sample correction. The first row's mismatch figures are those of the earlier run of that form.

| QE1 gate, NAND pull-down, NOR pull-up, ring 1 loads | QE1 rise (ps) | NAND output low, NOR output 90 % high, after QE1 rises (ps) | NAND output high after QE1 falls (ps) | Stage-2 gain error without mismatch (%) | With mismatch, worst, mean, sigma (%) |
|---|---|---|---|---|---|
| and2_2, 5.2 um, 8 um, 2.56 fF | 448 | 311, 602 | 105 | -0.33 | 1.63, -0.41, 0.59 |
| and2_4, 5.2 um, 8 um, 2.56 fF | 236 | 279, 568 | 82 | -0.19 | 1.06, -0.26, 0.43 |
| and2_4, 6.5 um, 10 um, 2.56 fF | 243 | 276, 516 | 85 | +0.09 | 0.87, -0.05, 0.42 |
| and2_4, 8 um, 12 um, 2.56 fF | 250 | 277, 484 | 88 | +0.27 | not run |
| and2_4, 8 um, 12 um, 2.52 fF (kept) | 250 | 277, 484 | 88 | +0.13 | 0.67, -0.02, 0.39 |

The and2_4 alone brought QE1's rise below the built ring's, but ring 2's high-band footers were still only 90 % on 568 ps after QE1 rose, and its periods that began 0.4 to 0.5 ns into a window were 739 ps against 734 ps settled. With the wider stacks those periods were within 1 ps of the settled ones, and the settled period, 733.0 ps, was then 0.3 % shorter than ring 1's at 2.56 fF. The sample that set the worst figure in every run (the sixth) has ring 1 0.5 % fast and ring 2 0.4 % slow once settled, so its error is the rings' own mismatch and not the restart. Two further draws of the kept form (`--seed 2` and `--seed 3`) gave 0.68, +0.10 and 0.34 % and 0.90, +0.30 and 0.41 %, against 0.90 and 1.22 % worst for the built ring. Over the thirty samples the mean is +0.13 % and the spread 0.40 % rms, against 0.43 % for the built ring.

The ring-only deck of the converter bench gave the kept form's fL and fH as 0.6571 and 1.3642 GHz at tt, 0.5134 and 1.0912 GHz at ss and 0.8574 and 1.7439 GHz at ff, the same to four digits as the form without the gate in the band control. At the standby operating point of the mismatch deck every node of both rings, their control nodes included, sat within 12 uV of a rail. The NAND's stack node rises to 1.1 V while TIN is still high after QE1 falls, and the hold brings it back to within 35 mV of vss before the next window. The same rise, through the 8 um pull-down's gate, pushes ring 2's TIN, an and2_2 output, to 2.18 V for about 0.2 ns after each window (2.04 V with the 5.2 um stack). An and2_4 for ring 2's TIN brought it to 2.08 V and gave +0.145 % without mismatch. It is not kept, since ring 1's TIN gate would have to change with it so that both rings still switch band together.

The 32-sample converter record (`signoff sim benches/records.toml tdc_step --corner tt`) was read for the flagged, slipped and disagreeing words and for ring 2's crossings after QE1 falls with the converter bench's own functions.

| Form | White error, 25 and 10 ps (ps rms) | Word error, 25 and 10 ps (LSB rms) | Flagged, slipped, disagreeing words, 25 and 10 ps | Stage-2 words outside the tolerance, 25 and 10 ps | Crossings after QE1 falls, median (range) | Last crossing, median and 95th percentile (ps) |
|---|---|---|---|---|---|---|
| built | 3.90, 2.85 | 0.94, 0.12 | 0, 0, 0 at 25 ps | not read | 5 (4 to 6) | 226, 696 |
| and2_2, 5.2 um, 8 um, 2.56 fF | 1.51, 1.47 | 0.61, 0.12 | 0, 0, 0 and 0, 1, 0 | 2, 0 | 4 (4 to 7) | 167, 316 |
| and2_4, 5.2 um, 8 um, 2.56 fF | 1.61, 1.58 | 0.45, 0.11 | 0, 0, 0 and 0, 1, 0 | 1, 0 | 4 (3 to 4) | 134, 240 |
| kept | 1.89, 1.45 | 0.48, 0.86 | 0, 1, 0 and 0, 1, 0 | 1, 4 | 4 (3 to 5) | 143, 282 |

The and2_4 with the first stack sizes passes the record's bar, with 0.03 ps between the two steps, but misses the mismatch bar. The kept form is the other way round and fails the record's bar. Its white error at 25 ps lies 0.43 ps above the 10 ps figure, outside 0.3 ps, and the 10 ps run holds four stage-2 words just outside the half-state tolerance against the phase that ring 2 resumed from (residues of -0.52 to -0.63 states). These words are the tail of a spread that all the forms share. The residues of the kept form's 10 ps run spread 0.58 states rms and those of the first sizes' 10 ps run 0.62, which by chance had none past the tolerance. The two steps' words differ by 2.19 ps rms sample by sample, against 2.15 ps for the first sizes, so the 0.3 ps bar between two 32-sample figures is near the scatter of the comparison itself. The one slipped word in each run is a counter that the decode mended by one, as in the first sizes' 10 ps run. In the 25 ps run node 0 of ring 2 rose 176 ps before QE1 fell and fell again 199 ps after it, while the low-band footers were still being cut. Ring 2 itself stops earlier than with the first sizes. Its last crossing came a median 143 ps after QE1 fell, and the NAND output reached mid-supply 88 ps after the fall. With an and2_4 for ring 2's TIN as well, the same record met its bar, with 1.57 and 1.43 ps, no stage-2 word outside the tolerance and three counters mended in the 10 ps run. That form has had no mismatch run, and ring 1's TIN gate would have to follow it.

No sizing met both the mismatch bar and the record's bar, and the converter bench was run on the kept form. In the converter bench (`signoff sim signoff/pll.toml tdc --corner tt`, two 256-sample records and the sweep of the stage-2 start phase, schematic) the kept form gave the figures below. The built ring's column comes from the clean-clone CI run of commit 3006354, whose converter is the built one, and the form without the gate in the band control from that of commit 44dc408. The kept form's flagged, slipped and disagreeing words, its stage-2 slips and the ring-2 crossings were read from the run's records with the converter bench's own functions.

| Figure | Built ring | Band on each stage's rails | Kept form |
|---|---|---|---|
| Shaping slope (dB/decade, at least 30) | 17.6 | 34.4 | 26.95 (ideal 34.93) |
| In-band noise (ps) | not read | not read | 0.78 (ideal 0.21) |
| Flagged samples | 0 | 39 | 0 |
| Disagreeing words | not read | 32 | 0 |
| Counters mended by the decode | not read | not read | 19 |
| Stage-2 words off the phase ring 2 resumed from | not read | 110 | 10, each by one state |
| Word error (LSB rms) | not read | 7.25 | 0.337 |
| Word error without the slipped words (LSB rms) | 0.45 | 1.12 without its 19 period slips | 0.130 |
| White error referred to TIN (ps) | not read | 1.91 | 2.03 |
| Stage-2 gain error (%) | not read | not read | -0.078 |
| Last ring-2 crossing after QE1 falls, median and 95th percentile (ps) | 250, not read | 446, 670 | 153 and 144, 288 |
| fL, fH (GHz) | 0.6586, 1.3556 | 0.6571, 1.3643 | 0.6571, 1.3643 |

The converter is usable again. Ring 2 stops early, no sample is flagged, and the counter always agrees with the phase register to within what the decode mends. The word error of 0.337 LSB splits into 0.319 from the ten slipped words, 0.129 from stage 2's first-order error and 0.026 from ring 1's white error. The ten words lie 0 to 0.08 states past the half-state tolerance against the phase that ring 2 resumed from (nine in the second record, one in the first), in residues that spread 0.54 to 0.56 states rms. In 4 of the 578 windows a node of ring 2 still crossed mid-supply 0.4 to 1.0 ns after QE1 fell, before DCLK2. The shaping slope still misses its 30 dB/decade. What sets the rest of the gap to the ideal converter's 34.9 was not split in this run.

## Band-control overshoot on ring 2's TIN

QE1 closes while TIN is still high in every conversion. In the band NAND as built, TIN's 8 um series pull-down drove the NAND output and the gate's 8 um device sat at vss. When QE1 fell, the gate's device cut the stack at the rail and the 18 um pull-up raised the NAND output. The stack node rose with it through TIN's device, which was still on, and that device's channel charge lifted ring 2's TIN, an and2_2 output, to 2.18 V, 112 ps a window above 1.95 V. Ring 1's gate is `en_on`, which never falls in operation, so its TIN reached only 1.84 V, from TIN's own edges.

The two series devices now swap places. The gate's device drives the NAND output and TIN's device sits at vss, so when QE1 falls the stack is cut at the output and the stack node stays at vss through TIN's device. Both rings use the same cell, so ring 1 changes with ring 2 and both still switch band at the same instant. The minimum hold still holds the stack node while the gate is off and TIN is low. The standby bench (`signoff sim signoff/pll.toml standby --corner tt`, schematic, commit 664b6ce) gave 517 state nodes set, none differing between the operating points, and 0.038 uA from vdd.

We compared the built form with three others. The timing columns are medians over the windows of the mismatch deck without mismatch (eleven windows, TIN forced high) and, after the slash, of the converter bench's deck with a 14-sample seeded record (44 windows). The last swing is the last node of ring 2 to pass both Schmitt levels after QE1 falls. All runs are at tt on the schematic, with signoff's corner header and init file.

| Form | Ring 2's TIN peak (V) | Ring 1's TIN peak, converter deck (V) | QE1 rise, 10 to 90 % (ps) | NAND output low after QE1 rises (ps) | NOR output 90 % high after QE1 rises (ps) | NAND output high after QE1 falls (ps) | Last ring-2 swing after QE1 falls, converter deck, median and latest (ps) | Stage-2 gain error without mismatch (%) |
|---|---|---|---|---|---|---|---|---|
| as built, TIN's device at the output | 2.18 / 2.18 | 1.84 | 250 / 249 | 277 / 281 | 484 / 489 | 88 / 88 | 164, 266 | +0.126 |
| and2_4 for both rings' TIN | 2.08 / 2.07 | 1.86 | 254 / 253 | 247 / 253 | 452 / 457 | 88 / 88 | 156, 246 | +0.083 |
| 5.2 um series devices | 2.08 / 2.08 | 1.85 | 236 / 235 | 281 / 286 | 502 / 507 | 84 / 84 | 158, 264 | +0.059 |
| series devices swapped (kept) | 1.85 / 1.85 | 1.84 | 225 / 225 | 269 / 273 | 474 / 480 | 82 / 83 | 147, 262 | +0.045 |

A stronger TIN driver or a smaller stack only trims the overshoot, because the charge comes from the stack node rising while TIN's device conducts. With the swap, ring 2's high band comes on a little earlier and ring 2 stops as before. In the converter bench at commit 664b6ce the TIN peaks over the two records and the sweep were 1.842 V for ring 1 and 1.846 V for ring 2.

| Figure | Clean-clone CI run of 56e9add | Converter bench at 664b6ce |
|---|---|---|
| Shaping slope (dB/decade) | 26.95 (ideal 34.93) | 26.99 (ideal 34.48) |
| In-band noise (ps) | 0.78 | 0.84 |
| Word error (LSB rms) | 0.337 | 0.373 |
| White error referred to TIN (ps) | 2.03 | 1.90 |
| First-order error (LSB rms) | 0.129 | 0.120 |
| Stage-2 slips in 512 words | 10 | 10 |
| Flagged samples, disagreeing words | 0, 0 | 0, 0 |
| Counters mended by the decode | 19 | 13 |
| Stage-2 gain error, converter bench (%) | -0.078 | -0.220 |
| Hold error (period rms) | not read | 0.0033 |
| Mismatch run, worst of ten (%) | 0.671 | 0.863 |
| Step record, 25 and 10 ps (ps) | 1.89, 1.45 | 1.87, 1.48 |

The converter figures come from `signoff sim signoff/pll.toml tdc --corner tt` and `signoff sim signoff/pll.toml tdc_match --corner tt`, and the step record from `make tdc-step`, all at commit 664b6ce outside CI on the schematic. The word error is 0.036 LSB higher with the same number of slips. Its white and first-order parts both fell, so the rise comes from where the ten slipped words fall in the records. No completed ring-2 swing came later than 400 ps after QE1 fell in the 518 windows of the two records.

The mismatch run's worst sample rose from 0.671 to 0.863 %. The swap moves ring 2's periods 0.4 to 0.6 ns into each window by about 0.1 % slower, while ring 2's settled period and ring 1's are unchanged (733.0 against 734.3 ps without mismatch in both forms). Over the ten samples the figure moved by -0.075 % on average, and by -0.19 % in the sixth, whose settled periods (ring 1 730.5 ps, ring 2 736.2 ps) are the same in both forms. Delaying `tdc_en` by 50 ps moved that sample from -0.863 to -0.736 %, because the bench counts periods over windows whose lengths follow ring 1's phase at REF. We ran the same deck at twenty further seeds (11 to 30). The worst of each ten was 0.83 and 0.90 % for the swapped stack against 0.84 and 0.99 % for the stack as built. Over all thirty samples the mean is +0.07 % against +0.12 %, and the spread 0.41 % rms in both. Ring 1's node loads at 2.54 fF instead of 2.52 fF moved the figure without mismatch to +0.17 % and left the sixth sample at -0.84 %, so the loads were not changed.

The swap removes the overshoot on TIN but not the overstress of ring 2 itself. When QE1 cuts ring 2, the gates of its cut headers and footers move and couple into the stages' header and footer nodes, which reach 2.20 V and -0.36 V in both forms. Ring 2's nfets then see up to 2.16 V from gate to source, for about 1 ns a window, and its pfets up to 2.02 V (mismatch deck without mismatch, tt, schematic). This is open.
