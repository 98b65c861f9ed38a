Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it with
arithmetic models of the loop, the tank and the converter. A second reading of the plan added
cases 10 to 14, and the phase-domain loop model added case 15. Each row gives the failing case,
its severity, the fix taken into the plan, and the test or run that covers it today. "Not built yet" means that the part or its check does not exist
in the project yet, and the case stands on the open-items list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In the acquisition gear an alpha of 0.25 to 0.31 asks 26 to 32 fine codes for each converter
       code. A 300 ps error holds the fine code at a rail for about 12 cycles while the integrator
       winds up, the phase overshoots by 50 to 100 ps, and a rule that steps the band whenever the
       code sits at a rail moves a band that was right.
     - high
     - The integrator is frozen while the fine code is clamped at 0 or 63, band decisions read the
       integrator, acquisition alpha stays at or below 0.25 with rho = alpha^2/4, and the loop bench
       starts from 100 ps for 0.6 us.
     - Integrator freeze: RTL and its bit-exact mirror, compared in ``tests/``. Loop bench
       (``loop``) for lock_typical. The logic bench's band-keeping case with the lock code at 13
       and 51 units passes at tt, ss and ff; model step cases in ``tests/test_datapath_loop.py``.
   * - 2
     - Cold lock starts acquisition from the free-running phase left by the open-loop band search,
       anywhere in +-5 ns and up to 5.3 MHz off, and needs 8.3 us against 6 us.
     - high
     - Divider realignment after the band search, and an oscillator-gain measurement that presets
       the integrator. The budget is then 4.6 us.
     - Realignment and gain preset built; the logic bench's search ending at the window's edge fails
       (the learned count is 600 to 800 ps off). model.cold_lock_us: not built yet.
   * - 3
     - On wake the first divider edge carries the logic flip-flop's clock-to-output and up to one
       DCO period, 300 to 500 ps in all, and relock takes 1.07 to 1.47 us against 1 us.
     - high
     - Integrator freeze, divider release retimed by the DCO and trimmed in whole DCO cycles, a
       16-cycle gear-shift window. The budget is then 0.81 us.
     - Wake built; the logic bench's wake-phase sweep fails on the learned count. model.relock_us:
       not built yet.
   * - 4
     - The stage-2 counter and phase register were sampled as QE1 closed. The last ring edge can
       land just before, and the ripple counter needs about 150 ps, so 15 to 25 % of samples read
       one to three periods short.
     - high
     - DCLK2 samples stage 2 a settling delay after QE1 falls.
     - Converter bench (``tdc``): ``disagree_count`` from a sweep of the stage-2 start phase
       across the end of the QE1 window.
   * - 5
     - The MIM spread at the corners (+17 % at ss, -16 % at ff on 3 to 4 um units) with the
       fine-step spread leaves 14 % band overlap at ss and lifts fmin above 3.10 GHz at ff.
     - high
     - Coarse step 0.5 to 0.55 of the fine range, fine units of 280 to 300 kHz, a typical range of
       3.02 to 3.36 GHz, and fixed capacitance from MOS gates, never MIM.
     - Oscillator bench (``dco``) at tt, ss and ff: range_low, range_high, band_overlap.
       Crossing runs of transistor against capacitor corners: not run yet.
   * - 6
     - A tracking alpha of 0.08 suits one cycle of latency. With two the bandwidth is 2.23 to
       2.36 MHz, and a fine step 5 to 12 % high breaks 2.5 MHz.
     - medium
     - Latency fixed at 2 in the RTL, alpha set in the model for that latency, and the
       normalisation also measures the fine step.
     - Latency: RTL against its mirror in ``tests/``. model.bw_mhz at every corner: not built yet.
   * - 7
     - A white-noise estimate of the fine-step quantization (0.35 ps) misses the hunting between
       codes that a time-domain model shows (1.5 to 1.6 ps), which takes the jitter sum to 1.9 ps.
     - high
     - First-order delta-sigma dither of six fractional fine bits at the reference rate.
     - Delta-sigma: RTL against its mirror in ``tests/``. Jitter with a quantized fine code: not
       built yet.
   * - 8
     - CPU time: the whole-transistor loop takes 39 to 54 minutes a corner and CI about 390 CPU
       minutes.
     - medium
     - The whole-transistor loop runs at tt alone with minutes = 60, and the settling and
       ten-cycle runs stand in at the corners. Every bench records its CPU time.
     - Loop bench CPU time in the README.
   * - 9
     - Acquisition alpha of 0.31 at two cycles of latency has 32 degrees of phase margin and
       6.4 dB of peaking.
     - medium
     - Acquisition alpha capped at 0.25.
     - Model linear analysis of the acquisition gear in ``tests/``.
   * - 10
     - The converter set code is measured only at cold start. If the rings slow by 10 % with
       temperature the loop moves its lock point by 1.67 ns, and by 25 % it loses lock.
     - high
     - Refresh NL and NH at every wake and periodically in lock by forcing TIN for single cycles
       while the filter holds. A drift case in the model.
     - Normalisation and standby built (``tests/test_calibration.py``, ``tests/test_pll_logic.py``).
   * - 11
     - In tracking, drift asks for a fine code beyond 63 while the integrator sits just below its
       rail. The clamped sum freezes the integrator there, so the band-step rule never sees a rail.
     - high
     - In tracking, clamp the integrator at its own rail instead of freezing it on the clamped sum,
       and offset it by one coarse step at a band step.
     - Tracking clamp and band step built; the logic bench's band-step case passes at tt and ss and
       fails at ff (open item ``case_freeze_at_band_step``).
   * - 12
     - The divider's hold alone cannot trim realignment in DCO cycles, so the assumed +-0.2 ns
       landing is not reached and relock overruns.
     - high
     - A preset count in div32 loaded during hold from the trim register, and the relock model
       started from the worst landing measured on transistors.
     - div32 loads the count on ``div_trim0`` to ``div_trim4`` (div32 bench, preset run). The
       logic's realignment and the relock model are not built yet.
   * - 13
     - The CML divider and its buffers have no enable, so in standby they keep drawing current and
       may self-oscillate onto the serializer clocks.
     - high
     - An enable from the logic to cml_div2 and cml2cmos that cuts the tails and forces defined
       output levels, with a standby bench.
     - Not built yet (standby).
   * - 14
     - A reference spur computed from the held code pattern has a null at 100 MHz, so that row
       always passes.
     - medium
     - Take the 100 MHz supply, bias and control waveforms from the transistor converter bench
       with a real supply impedance, and apply the DCO's simulated sensitivities.
     - Not built yet (spur bench).
   * - 15
     - Found in the phase-domain model: the conversion read at REF(n) measures the pulse that
       ended at DIV(n-1), and its code acts from REF(n+2), about 3.5 cycles from the divider
       edges. The acquisition gear of alpha 0.23, rho alpha^2/4 and poles at 22 MHz then peaks by
       7.1 dB.
     - medium
     - Acquisition gear alpha 0.20, rho alpha^2/12, IIR k = 7: 7.4 MHz and 2.0 dB.
     - ``tests/test_loop.py``: the chosen gears, and the plan's gear kept as an expected failure.

Review of the first build
-------------------------

The first build on transistors (every block a first cut, the loop closed at tt but not locked) was
read as netlists, benches, logs and waveforms, block by block, and the start of the loop was run
again with the codes held. The plan was fixed with the cases below, and the fixed plan was read
once more for the gear shift, the start from standby and the logic's first stage, and then for
faults between its parts. Rows 16 to 43 continue the numbering of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The loop bench started the whole IP with ``uic`` from the DC state of the analog part alone.
       The body nodes of the kit's transistors cannot be set by ``.ic`` and start at 0 V, so the
       first step drew 15.8 A, the bias took about 300 ns to recover, and the oscillator fell by
       17 MHz with the codes held. The loop saw a drift that it could not follow.
     - high
     - ``tdc_en`` stops the rings, so the IP has a standby operating point. Loop-level benches
       start there and wake the IP through the logic.
     - Loop bench (``loop``) and ``make lock`` (``runs/lock_tt.log``), both from the standby
       point. The run at commit 66bfa84 locked at 6.88 ps against 10 ps; the latest record
       (commit 200b289) locks at 11.85 ps, the converter's extra noise moving the fine code. The
       bench takes about 80 CPU minutes, over its 60 in CI, so lock_typical stays open in CI.
   * - 17
     - The fixed tank capacitance was inversion-mode MOS crossing threshold every cycle, so the
       oscillator pushed -324 MHz/V. Over the supply range that is 1.5 fine ranges, and 6 mV of
       100 MHz ripple gives a -40 dBc spur.
     - high
     - Linear fixed capacitance, pushing at most 100 MHz/V at every corner (own row), a
       ``vdd_dco`` domain with on-chip decoupling, package branches in the loop bench.
     - ``dco.pushing_mhz_per_v`` at tt, ss and ff, own row ``pushing``. The spur bench with the
       simulated ripple: not built yet.
   * - 18
     - An off coarse bit's bottom plates floated, dipped below vss at the swing's trough and were
       pumped up by the switch junctions, so the frequency crept 0.7 MHz after the oscillator
       bench had measured it.
     - medium
     - Off plates held at the DCO supply through a PMOS driven by the bit.
     - ``make drift`` (``runs/dco_drift_tt.log``): 27.8 and 31.8 kHz over the last 500 ns at
       bands 0 and 31, against a 296.7 kHz fine step.
   * - 19
     - ``dco_en`` cut only the DCO tail. The CML divider, the four CML-to-CMOS buffers and the DCO
       buffer stayed on in standby, and ``nb_dco`` moved the DCO by 3 MHz for 10 uA.
     - medium
     - Their tails cut by ``dco_en``, and an RC filter on ``nb_dco`` that is bypassed while the DCO
       wakes.
     - ``standby`` bench at tt, ss and ff, and the oscillator bench's ``wake_ns`` from the standby
       point at each corner.
   * - 20
     - The DCO buffer stopped above 2.5 GHz at ss, -40 C and 1.71 V, so there was no DIV there.
       The divider bench drove half the real tank swing, and the oscillator bench loaded the
       buffer with 5 fF against its real 25 fF.
     - high
     - A divider clock path that divides at every corner and crossing, driven by the real tank
       swing, and benches with the real drive and load.
     - ``div32`` bench driven by the oscillator at tt, ss and ff, and the ss and ff cold crossings
       in ``runs/crossings.md``.
   * - 21
     - The logic missed 10 ns at the slow Liberty by 17.4 ns after synthesis, with the decode, the
       two poles and the products in series.
     - high
     - Acquisition without poles at a latency of 2, tracking with its poles as pipeline stages at
       a latency of 4, a table decode, coefficients of at most three signed powers of two.
     - Datapath rebuilt (three stages, shift terms, prefix adders); after synthesis the PI stage
       misses by 0.15 ns at ss. flow_slack_slow and flow_slack_fast stay open.
   * - 22
     - With the integrator freeze removed from the Python mirror alone, every loop test still
       passed.
     - medium
     - Model and RTL tests of steps of 300 ps and +-4 ns in acquisition, with limits on settling
       and on cycles at a rail.
     - Acquisition steps of 300 ps and +-4 ns in ``tests/test_datapath_loop.py``, on the mirror and
       replayed into the RTL. The planted RTL fault ``integrator_not_frozen`` is caught.
   * - 23
     - Presets loaded only through asynchronous set and clear at reset, the forcing outputs were
       tied low and ``lock`` never cleared, so a sequencer would have nothing to drive.
     - medium
     - Synchronous loads on every state that the sequencer sets, and the sequencer, calibration,
       lock detection and registers as modules with their own mirrors.
     - Synchronous loads, sequencer, calibration, lock detection and registers with their mirrors,
       compared in ``tests/``; reset test in the ``logic`` bench.
   * - 24
     - One 256-sample record cannot decide the shaping row: the ideal converter at the measured
       fL and fH scores 33.6 +- 3.6 dB/decade over 60 seeds, and 29.0 with the bench's seed.
     - high
     - Several seeded records side by side, and the spread of the estimator on the ideal
       converter at the measured frequencies printed and tested.
     - ``tdc`` bench (``shaping_db_per_decade`` and the ideal converter's figure and spread), and
       the estimator over 20 seeds in ``tests/test_tdc_bench.py``. converter_shaping is unmet
       (20.8 dB/decade), held down by a white floor of about 2 ps, most of it from the ring's
       floating band-switch nodes and the pulse generator's clear.
   * - 25
     - Any error in how far ring 2 advances in a window is shaped to first order only. Ring 2 ran
       on for 104 to 249 ps after QE1 fell, and its switches saw the DIV edge while it held.
     - high
     - Ring 2 switched by TIN and QE1; stage-2 gain and hold error measured as figures.
     - ``tdc`` bench: ``stage2_gain_error_pct`` and ``hold_error_period_rms`` at tt.
   * - 26
     - The stage-2 decode trusted circuit timing: 6 of 256 samples disagreed, and one real extra
       count costs 3.7 ps and 25 dB/decade.
     - high
     - A toggle on phase 0 sampled with the words, and a decode that adds or drops one count next
       to the counter's edge and flags any other mismatch.
     - The RTL decode against its mirror over every word, and slips at indices 17, 0, 1 and 2, in
       ``tests/``. ``flagged_samples`` in the ``tdc`` bench (own row, 0 of 512 since the
       stage-2 counter takes its clock through a latch). A word whose node 0 lags node 1 when
       ring 2 stops is read with node 0 switched, tested at both edges in ``tests/test_dcf.py``.
   * - 27
     - The converter ran at 25 ps, 29 steps an fH cycle, never compared with a finer step, and its
       DCLK1 margins were unknown at ss and ff.
     - medium
     - Words at 25 ps equal to those of a 10 ps run on 32 samples, or a finer step; setup and
       hold margins printed.
     - Words of different steps differ on every sample, because the rings' absolute phase moves
       over a record, so ``make tdc-step`` now compares the white error referred to TIN (row 60).
       DCLK1 margins are printed at tt and ss, not yet at ff.
   * - 28
     - The measurements behind the loop, quadrature, flow, bias and divider figures had no tests,
       so planted slips (a best for a worst, a swapped edge pairing, a minimum for a maximum) left
       the suite green. The in-band noise test accepted 0 to 2 ps against an ideal 0.08 ps.
     - high
     - Known-answer tests of every figure a bench prints, with unequal values in both orders and
       the ideal in-band noise within 20 %.
     - Known-answer tests of the bench figures in ``tests/``. A slip check made by hand in a copy
       of the tree (112 slips) found 27 that no test caught. Tests were added for those in the
       oscillator, bias, divider and converter benches, and the loop bench's printed figures are
       tested from a synthetic record (row 48).
   * - 29
     - The committed lock log did not come from the committed bench, and the bench raised before
       printing anything when a cycle had no DIV edge.
     - medium
     - Benches write their per-cycle record before failing; long runs record their command and
       commit.
     - ``make lock`` records its command and commit in ``runs/lock_tt.log``, and the loop bench
       writes ``cycles.csv`` before any check.
   * - 30
     - The loop bench always reached its 60 minutes in CI, which pushed the converter bench past
       its own limit.
     - medium
     - Forty reference cycles after the first code update, and every bench's CPU time recorded.
     - Each bench prints ``cpu_min``, and the README keeps the figures of a clean-clone CI run
       beside the budget.
   * - 31
     - The end state of the first loop run matched the fine bank with every unit on while its log
       showed the code at 0, and the sign of the fine path through the co-simulation vectors was
       never checked in the whole IP.
     - high
     - The loop bench first checks, with the codes held through the logic's own outputs, that the
       oscillator slows as units are added.
     - ``loop.fine_sign``, +1 in ``runs/lock_tt.log``.
   * - 32
     - With rho = alpha^2/32 in acquisition, a 300 ps step shifts gear with -8.9 ps left and then
       decays over 192 cycles, 17 ps rms against 10 ps, and a 200 ps relock needs about 2.2 us.
     - high
     - Acquisition rho = alpha^2/256, rho = 0 on relock, 64-cycle oscillator-gain windows.
     - The acquisition gear at rho = alpha^2/256 runs in the loop bench (row 44). Gear shift and
       relock in the logic: not built yet.
   * - 33
     - A gear-shift window on the raw error, which leaves one code in 12 % of samples at lock,
       waited a median of 20 cycles and up to 231 for 16 quiet ones.
     - high
     - The window reads the second pole's output in both gears.
     - The shift reads the second pole's output; the logic bench's window case passes at every
       corner (25 cycles with the pipeline).
   * - 34
     - With TIN low, QE1 lasts up to 2/fL, so the words arrive at least 4.8 ns after REF at ss.
     - medium
     - The logic's input delay is taken from the TIN-low case at ss.
     - ``words_after_ref_ns`` at ss with TIN low in the ``tdc`` bench. The logic's input delay is
       not set from it yet.
   * - 35
     - A ten-cycle run woken from standby cannot start in lock: the DCO needs 15 to 36 ns, and
       realignment lands within +-0.2 ns, ten times the offset.
     - medium
     - Ten cycles counted from the first code update after wake, with REF delayed for the offset.
     - Not built yet (ten-cycle bench).
   * - 36
     - Forty cycles and the wake come to about 435 ns, about 47 minutes at the first build's cost
       a time point.
     - medium
     - The loop bench keeps its 60 minutes and records its CPU time.
     - Each bench prints ``cpu_min``, and the README keeps the figures beside the budget. The loop
       bench takes 69 CPU minutes, over its 60 in CI.
   * - 37
     - Ring 2 follows ring 1's control with nothing to calibrate their gains against each other,
       so their frequency mismatch is a stage-2 gain error with the same first-order leak.
     - high
     - Rings sized for matching, and a short fixed-seed mismatch run of the converter.
     - ``tdc_match`` bench with 10 fixed seeds, own row ``stage2_mismatch`` (unmet).
   * - 38
     - The benches added by the plan came to 565 to 900 CPU minutes against 480 on 8 cores in an
       hour.
     - high
     - A CPU budget for every bench, about 490 minutes, and each bench's CPU time printed.
     - Each bench prints ``cpu_min``, and the README keeps the figures beside the budget. The loop
       bench takes 69 CPU minutes, over its 60 in CI.
   * - 39
     - A circuit fault planted in the coarse bank to move a row of the model stops moving it once
       the bank is drawn and extracted.
     - high
     - The model-moving fault goes in a block that stays schematic; the oscillator crossings are
       run again on the extracted cells.
     - Not built yet (circuit faults and layout).
   * - 40
     - The logic bench was to close its loops around a model that did not have bands, drift,
       realignment or the fine code's delta-sigma, at parameters it could not read in the same run.
     - high
     - The model is extended with the logic as far as its bench needs, and the bench reads three
       parameter sets from ``tests/cases/``, each naming the run that made it.
     - The logic bench reads its parameter sets from ``tests/cases/logic_*.json``.
   * - 41
     - Measuring NL and NH again at every wake over 16 forced cycles each way costs 0.32 us that
       the relock budget did not have.
     - high
     - Four forced cycles each way while the DCO starts.
     - Wake refresh of 4 forced cycles each way built (``tests/test_pll_logic.py``).
   * - 42
     - A realignment count set for each corner would pass every bench while a real part relocks
       from 0.45 ns off.
     - high
     - The count is learned at cold lock and kept with the codes.
     - The count is learned at cold lock and kept; it lands 600 to 800 ps off in the logic bench
       (open item ``case_realignment_trim``).
   * - 43
     - CI passed or failed by load: a clean clone failed after 71 minutes where the landing had
       passed in 66, with oscillator runs stalled beside the mismatch samples, the loop, the
       converter and the flow.
     - high
     - Every bench's workers and each mismatch sample's cost sized so that all that ``signoff
       run`` starts side by side fits 8 cores, and each bench's ``minutes`` at least twice its
       time in a full CI run.
     - Each bench prints ``cpu_min``. CI within 60 minutes is not met: in a clean-clone run the
       converter bench takes over an hour of wall time and the loop bench runs past its 60
       minutes, so its rows stay open.

Second review of the first loop
-------------------------------

The landed first loop locked at tt but gave 3.94 to 22.98 ps from runs of one bench. Its records,
netlists and benches were read again part by part (converter, loop bench, logic and flow,
measurement tests), with a few short simulations, the bit-exact model over seeded start phases,
and Yosys with OpenSTA. The plan was fixed with the cases below, and the work that carries them
was read once more. Rows 44 to 60 continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 44
     - The settled error of the loop on transistors is a random draw (3.94 to 22.98 ps from one
       bench). The acquisition gear as built had rho = alpha^2/12 and a pole at 7/8, which leaves
       a 5.3 ps integrator tail over the judged window before any noise, and a word 2 LSB off
       drove the fine code to a rail from a preset at 44 of 63.
     - high
     - The plan's acquisition gear (rho at most alpha^2/256, no pole), the converter's extra word
       error removed at its cause, and the gear schedule and judged window chosen with the model.
     - ``tests/test_loop_seeded.py``: 100 seeded start phases at the real preset and at 32 +- half a
       coarse step, with the converter's measured word error, at least 99 under 8 ps, and the
       noise-free error over the window at most 3 ps. The loop bench prints
       ``model_share_under_8ps``. lock_typical.
   * - 45
     - ``make lock`` and CI ran one deck in two simulator setups, and the pulse generator's REF
       flip-flop had no state in standby, so the operating point picked it differently in each
       and the free-running rings and oscillator carried the difference through the run.
     - high
     - Every make target runs its bench in the sign-off tool's own setup, and every flip-flop and
       latch of the IP is reset or set in standby.
     - ``make lock`` runs ``signoff sim`` and records the held runs' time points, which CI prints
       too. ``standby`` bench: own row ``standby_unique``, the operating point solved plainly and
       from every state node high and low, in standby and at the wake start.
   * - 46
     - Ring 1's high-band pairs floated while their band was off, and their charge set about
       1.6 ps of each switch's phase step. TIN was cleared through the REF flip-flop's reset, a
       2.8 ps step near the lock point. About 2 ps was numerical at the 25 ps step, and most of the
       in-band error was slow drift after a wake with 3 warm-up samples.
     - high
     - Band control on the gates of the high-band devices, TIN cleared from the DIV side,
       breakpoints over TIN's fall after each DIV edge, about 30 warm-up samples dropped.
     - Pulse generator: TIN cleared from the DIV side, 0.10 ps peak to peak of width error over DIV
       delays of 4.7 to 5.3 ns. Converter bench with the breakpoints and 30 warm-up cycles. The
       ring sets its band on each stage's own header and footer, whose high-band gates come from
       a NAND and a NOR of TIN and QE1 inside the cell, so no node floats and ring 2 stops when
       QE1 falls. In the clean-clone CI run of 56e9add the converter bench gave no flagged
       sample, 26.95 dB/decade and 0.337 LSB rms of word error (17.6 and 0.447 with the floating
       sources), and the mismatch row 0.671 % worst. Two forms without the gate in the band
       control cost the stage-2 matching or fL, and a third let ring 2 run on after each window
       (39 flagged samples in the clean-clone CI run of 44dc408).
   * - 47
     - The hold error was read from a Fourier-angle phase track about as coarse as the figure,
       and ring 2 read where the window closes instead of where it holds passed the tests.
     - medium
     - The stage-2 advance and hold error from node-edge sequences.
     - Converter bench reads ring 2 from its node edges. ``tests/test_tdc_bench.py``: run-on after
       the window and a slow restart; ``tests/slips/`` holds both slips, and ``make slips``
       records that the suite fails under each.
   * - 48
     - Six of seventeen slips planted in the measurement code passed the suite, five assertions
       could not fail, power came out NaN from a NaN sample, and no bench's ``main`` was tested.
     - high
     - Tests whose inputs show each slip, and every bench's printed figures tested from a
       synthetic record through its ``main``.
     - ``tests/slips/`` with six planted slips and ``make slips`` (``runs/slips.log``); every
       bench's ``main`` tested from a synthetic record; a NaN supply sample raises.
   * - 49
     - The datapath cannot close at latency 2 in acquisition: the words arrive 6.0 ns after REF at
       ss, the ring-phase table and toggle check alone reach 9.99 ns, and sums of more than two
       operands synthesise as ripple chains.
     - high
     - Three registered stages, acquisition at latency 3 (alpha about 0.17, 6.4 MHz, 1.7 dB),
       tracking at 5, and an input delay of -max 6.0 and -min 0.15 ns on every converter word.
     - Three-stage datapath built, input delay 6.1 ns; ``flow_slack_slow`` and ``flow_slack_fast``
       stay open.
   * - 50
     - The model clamped TIN to the reference period where the circuit wraps, so a band search
       that fails on silicon passes the bench whenever the oscillator is over 100 MHz off.
     - high
     - TIN in the model is the time to the first DIV edge after REF, and calibration sums
       per-cycle differences wrapped to +-5 ns.
     - TIN wraps in the plant model; calibration sums wrapped differences (``tests/test_calibration.py``).
   * - 51
     - At the specification's 20 % overlap the lock code lands at 32 +- 26, and a band step by the
       nominal coarse step lands 5 MHz off.
     - medium
     - The coarse step is taken from the two drifts that bracket the search's last decision.
     - Built; the logic bench's searches at the band ends and midway pass.
   * - 52
     - The search drove the band register directly, so a standby mid-search kept a trial band,
       and a later write to the realignment count's start value replaced the learned one.
     - medium
     - Calibration in working registers committed together at lock, and the learned count in a
       read-only status register.
     - Working registers committed at lock; the logic bench's standby at each of 7 cold-lock steps
       passes at every corner.
   * - 53
     - The relock timeline was 0.1 us short, and at latency 3 relock reaches about 0.92 us of
       1 us.
     - medium
     - DIV released at the fourth wake edge, with the converter refresh running beside it.
     - Wake timeline built (first update from conversion 13 with the refresh); model.relock_us: not
       built yet.
   * - 54
     - The flow took 65 to 95 CPU minutes against 30 in the plan, from the multipliers and the
       density that timing repair raised.
     - medium
     - The rebuilt datapath, a synthesis cell count printed by the logic bench, one addressed
       register port, and the flow's padding settings.
     - No multiplier remains; the logic bench prints the synthesis cell count (20,545).
   * - 55
     - The CI budget of 60 minutes cannot hold the loop on transistors (about 85,000 time points
       at 40 to 50 ms), and each run spent about a minute reading the whole standard-cell
       library.
     - medium
     - The loop deck reads only the cells it uses, CI aims at 60 minutes with a floor near 75,
       and a clean clone passes under 90.
     - The loop deck defines only the two kit cells it uses and fails on an undefined one. CPU
       times of the benches in CI are in the README. The clean-clone CI time is in the README.
   * - 56
     - The wake cannot be shortened, the converter's records grow with breakpoints, and make
       targets recorded through the sign-off configuration would have joined CI.
     - high
     - The loop run ends at the shortest window the model supports, breakpoints over TIN's fall
       only, each ``minutes`` a quarter above the CI time, and make-target benches in a
       configuration outside ``signoff/``.
     - The loop run ends 32 cycles after the first update, the shortest window that the model
       test supports (28 fails at the low preset). ``benches/records.toml`` holds the drift and
       step benches for ``signoff sim``.
   * - 57
     - The band nearest 32 gives a code within half a coarse step of 32, 15 to 49 at tt, so a
       preset window of 22 to 42 cannot be kept.
     - medium
     - No window. The model test runs at the real preset and at both ends of what the band choice
       can give, with the rails modelled.
     - ``tests/test_loop_seeded.py`` at presets of 15.5, 44.3 and 48.5 fine codes, with the rails
       modelled.
   * - 58
     - Two unrelated quantization sequences differ by about 7 ps rms against a bar of 15.8 ps, so
       a free-running model comparison fails a perfect circuit about two runs in three.
     - high
     - The model's loop is driven by the words recorded on transistors, and the converter is
       judged by its word error against the ideal.
     - ``loop.agreement_pct`` from the model driven by the recorded words, with
       ``agreement_free_pct`` printed beside it; ``tests/test_loop_seeded.py`` shows the replayed
       model within the bar against itself in at least 99 of 100 seeds.
   * - 59
     - A criterion of 95 of 100 draws under 10 ps lets a circuit that matches the model fail
       lock_typical in 5 % of fixed draws, and every redraw adds to that.
     - high
     - 99 of 100 seeded draws under 8 ps.
     - ``tests/test_loop_seeded.py``.
   * - 60
     - A 32-sample step comparison has no spectral bin inside 2 MHz, so it cannot see a 1 ps
       floor that alone holds the shaping near 30 dB/decade.
     - medium
     - The white error referred to TIN compared at both steps, with the quantization removed by
       the ideal converter on the same ring phases, within 0.3 ps.
     - ``make tdc-step`` through ``signoff sim`` (``runs/tdc_step.log``): missed at commit abc9498,
       3.90 ps at 25 ps against 2.85 ps at 10 ps.

Third review, after the first lock on transistors
-------------------------------------------------

The tree that first locked on transistors at tt (4.20 ps, 27.6 mW, agreement 3.16 %) was read as
netlists, records and waveforms, a clean clone was run with a second job beside it, and the
logic's plan was worked through the three-stage model before the logic is built. The plan was
fixed with the cases below. Rows 61 to 70 continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 61
     - With rho = 0 on relock the acquisition gear removes no frequency error, so an oscillator
       woken 1 fine unit off its kept code relocks over 1 us in 63 % of starts at ss (none at
       0.5 unit, 15 % at 0.8). The bias filter alone leaves up to 100 kHz after a wake.
     - high
     - ``model.relock_us`` swept over the kept-code drift (wake drift, a supply step through the
       pushing, a temperature step), the tolerance stated in the datasheet, and a drift fit at
       the kept code or a small relock integral gain if the tolerance must grow.
     - The logic bench's drifted wake fails at every corner. Open item ``case_relock_drift``.
   * - 62
     - A band-search drift taken as an end-to-end sum errs by 6.7 codes rms over 16 cycles at ss.
       A band step 4 units off then peaks at 56 ps and takes 3.4 us to return under 10 ps, with
       lock still asserted.
     - high
     - Drift and coarse step from least-squares slopes (0.4 code rms over 32 cycles), measured
       across the band pair that is stepped.
     - Least-squares drift over 32 cycles built. Open item ``case_band_search_slope``.
   * - 63
     - The three-stage datapath misses by 1.95 ns after synthesis at ss, which leaves the flow 3
       to 5 ns short, and its input delay of 6.0 ns is under the 6.08 ns recorded for the
       converter words.
     - high
     - The delta-sigma carry from the previous fraction and a parallel-prefix sum first (about
       4 ns, no latency), an input delay of at least 6.1 ns, and a fourth stage with
       rho = alpha^2/24 only as a fallback.
     - Carry from the previous fraction, prefix adders and a 6.1 ns input delay built; the PI stage
       still misses by 0.15 ns at ss. Open items ``case_datapath_closes``, flow_slack_slow and
       flow_slack_fast.
   * - 64
     - At ss one converter code is 18.6 fine units after normalisation, so a start at either end
       of the band choice has 11 codes of headroom where 19 are needed. No gain scaling cures it
       (0.28 and 0.70 of seeded draws under 8 ps).
     - medium
     - The criterion of 99 of 100 draws applies at tt, where the loop bench runs. At ss and ff
       the start at both ends of the band choice is judged by the settling run and by relock.
     - ``tests/test_loop_seeded.py`` at tt. The settling run and relock at the corners are not
       built yet (open item ``case_start_at_corners``).
   * - 65
     - A wake with no committed set, or with the kept code 11 to 17 units off, never shifts gear.
       Lock is then never declared, so loss of lock never arms.
     - high
     - A valid bit on the committed set, a relock time-out that falls back to the gain preset or
       to cold lock, loss of lock armed from the first update, and register writes through
       shadow registers applied at wake or at the gear shift.
     - Valid bit, relock time-out and shadow registers built; the logic bench's wake 20 units off
       falls back and locks at every corner.
   * - 66
     - A clean clone with one extra job beside it failed: the ``dco`` bench at tt outran its 20
       minutes in three runs (14 CPU minutes alone), because the benches started side by side
       ask for more cores than the machine has. ``.ci/run`` also failed where ``python3`` is the
       Debian system Python, which refuses ``pip install``.
     - high
     - Every bench off CI's longest path runs niced (``model/ngspice.py``), so the loop and the
       converter records keep a core each whatever runs beside CI. Each bench's ``minutes`` is
       at least twice its wall time in CI. ``.ci/run`` installs the Python packages into a
       virtual environment of its own under ``build/``.
     - ``tests/test_measure.py`` checks the niceness of a bench and of the simulations it starts.
       Two clean-clone CI runs in a row, of commits 357c3a2 and 8a8d938, each with one extra
       single-core job beside it, passed in 32.8 and 31.2 minutes (``runs/ci_run_357c3a2.log``,
       ``runs/ci/ci_run.log``). The suite passes in a virtual environment of the
       Debian system Python 3.13.
   * - 67
     - Five slips passed the suite: the seeded share counted with ``>``, the standby count
       without the plain solution, the converter step check judged on the paired rms, the
       model's white word error doubled, and the flow timed with ideal clocks. Three assertions
       in the loop bench's tests could not fail, and times compared in seconds passed within
       the 1 ps that ``pytest.approx`` adds.
     - medium
     - A known-answer test for each slip, with unequal values in both orders, and times compared
       in ps.
     - ``make slips`` (``runs/slips.log``), with the five slips in ``tests/slips/``. The flow
       slip is caught by OpenROAD timing a register pair clocked through four clock buffers.
       Comparing in ps showed the in-band noise estimator reading 0.24 ps against a known
       0.032 ps, kept as a listed miss (``doc/notes/tdc-inband-estimator.md``).
   * - 68
     - Ring 2's band-control input (its TIN gated by QE1) was pushed to 2.18 V for about 0.2 ns
       after every window, through the channel of the band NAND's series pull-down, above the
       1.8 V devices' rating.
     - medium
     - The band NAND's series pull-downs are swapped in both rings' cell, so that TIN's device
       sits at the rail and the stack node stays low when the gate cuts the stack.
     - The converter bench prints ``tin1_peak_v`` and ``tin2_peak_v``, held to 1.95 V by the own
       rows ring1_control_peak and ring2_control_peak: 1.842 and 1.846 V at tt
       (``runs/tdc_tt.log``, commit 664b6ce, schematic). The mismatch run (``runs/tdc_match_tt.log``)
       and the step record (``runs/tdc_step.log``) were made again on that cell. Ring 2's headers
       and footers still reach 2.20 and -0.36 V when QE1 cuts the ring (open item
       ``ring2_stop_overshoot``).
   * - 69
     - Four printed figures (``agreement_pct``, ``model_share_under_8ps``,
       ``shaping_db_per_decade`` and ``flagged_samples``) could be replaced by constants with
       every test passing.
     - medium
     - Each bench's figure code is run from synthetic records with two different known answers.
     - ``tests/test_loop_bench.py`` and ``tests/test_tdc_main.py``; a slip for each constant in
       ``tests/slips/``, caught in ``make slips``.
   * - 70
     - The standby check lost its starting levels wherever ngspice fell back to gmin stepping
       (both all-low starts at tt, every start at ff), and the CML latch outputs got no starting
       level. Most README figures cited a CI run whose bench logs were not committed, and the
       drawn cells' rows had no open item.
     - medium
     - Newton with 400 iterations from the starting levels, the latch outputs started too, and a
       start that falls back leaves uniqueness undecided. ``make ci-record`` writes each bench's
       output of a clean-clone CI run to ``runs/ci/``. Open items for both rows of the drawn
       cells.
     - ``tests/test_standby_bench.py`` and the slip ``standby_fallback_counted``. At tt and ss
       every start converges, with 0 of 521 state nodes differing. At ff every start still falls
       back, so ``standby_unique`` is open there (``doc/notes/standby-newton-fallback.md``).
       ``runs/ci/`` from the clean-clone run named in the README.
   * - 71
     - A wake or drift beyond the kept band fails the gain step, leaving the logic failed until
       reset.
     - high
     - A failed gain step starts a cold calibration with band search.
     - Logic bench cases ``wake_beyond_band`` and ``drift_beyond_band``, every corner.
   * - 72
     - Under mismatch at ss, 1.71 V and -40 C div32 stopped in 4 of 20 samples, because the
       smallest tank swings left the DCO buffer's first stage too little gain.
     - high
     - Low-threshold pfets in the first stage, which divides from 0.15 V a side.
     - Own rows ``divider_clock_cold`` (0 of 20) and ``quadrature_cold`` (7.59 ps, open).
   * - 73
     - At ff, 1.89 V and 105 C the top of the range was 3.268 GHz, because the pairs add 118 fF
       over -40 C.
     - high
     - Fewer fixed fingers (242 a side since row 75).
     - Own row ``range_high_ff_hot``, 3.288 GHz.
   * - 74
     - Ring 1's load copy and clock loads were ideal capacitors.
     - medium
     - A second phase register on ring 1, its clock held high, two off-device drains as trim,
       and MIM capacitors on both clocks.
     - ``tdc`` and ``tdc_match`` benches (``runs/tdc_tt.log``, ``runs/tdc_match_tt.log``).
   * - 75
     - At ss, 1.71 V and 105 C with low resistors and caps the bottom was 3.123 GHz, read
       3.6 MHz low by the bench's step.
     - high
     - Period error taken out, 242 fixed fingers a side.
     - Own row ``range_low_ss_low_passives``, 3.110 GHz.
