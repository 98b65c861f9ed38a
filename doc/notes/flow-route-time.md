# Detailed routing of the logic takes most of the flow

## Symptom

The logic (about 8,100 cells and 56,000 um2 after synthesis) took about 70 minutes of wall time through `flow/run.sh` at two threads, against the plan's 15. Detailed routing alone took about 53 minutes. In an earlier full run at 35 % utilization (8,515 cells) the router started from 4,997 violations and needed eight iterations of about 7 minutes each to reach 0, then a second pass after one antenna diode was added. Pin access, which runs once in global routing and again at every detailed-routing pass, cost about 10.7 CPU minutes each time.

## Cause

We stopped the flow after global routing (stock settings, three threads) and ran the router's first iterations on its database. After iteration 0 there were 4,483 violations, 2,717 of them met1 shorts between two signal nets and 832 met1 spacing errors. Only 33 touched the power rails and none the IO pins. They were spread over the whole placed area rather than in a few hot spots.

The global router had put almost all wiring on met1 and met2, and it reported no overflow:

| Layer | Capacity after derating | Demand | Usage |
| --- | --- | --- | --- |
| met1 | 37,596 | 13,775 | 36.6 % |
| met2 | 33,060 | 14,812 | 44.8 % |
| met3 | 24,630 | 774 | 3.1 % |
| met4 | 14,934 | 986 | 6.6 % |

On sky130hd the cell pins are on li1 and every one of them lands on met1, and the rails take more met1 again, so the 20 % derating of the platform's global-route settings leaves met1 far fuller than the router assumes. Two placement effects add to this:
- Timing-driven global placement raised the target density from 0.60 to about 0.70, because the slow corner is 15 ns short. Lowering `PLACE_DENSITY` or `CORE_UTILIZATION` on its own therefore left the local cell density almost unchanged, and an earlier run at 25 % utilization still started from 4,270 violations.
- Abutting cells with many pins made pin access slow, since neighbouring access points are checked against each other.

## Fix

We measured the following, each on the same logic. The stock row comes from the flow's own global route and the third row from the flow at two threads. The other rows are screens that ran global routing and iteration 0 of the router on one thread from the database after clock-tree synthesis, without the timing repair of the global-route stage. CPU times are comparable between rows, wall times are not.

| Settings | Iteration 0 violations | met1 shorts | Iteration 0 CPU | Pin access CPU |
| --- | --- | --- | --- | --- |
| stock (density 0.60, platform layer derating 0.2) | 4,483 | 2,717 | 12.5 min | 10.7 min |
| padding of one site each side, density 0.55 | 3,390 | 1,825 | 8.9 min | 4.9 min |
| padding, density 0.45 (raised to 0.54 by the flow), flow stopped after iteration 0 | 3,271 | 1,838 | 9.0 min | |
| padding, density 0.55, uniform layer adjustment 0.5 | 2,329 | 990 | 7.0 min | |
| padding, density 0.55, met1 0.7, met2 0.5, met3 to met5 0.3 | 1,630 | 377 | 5.7 min | |
| stock placement, no met1 for signals (`MIN_ROUTING_LAYER = met2`), two threads | stopped at 30 % | | 6.3 min of wall time for 30 % | |

Routing signals without met1 moved the load to met3 but made the router several times slower, so it was stopped.

The whole flow with padding (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`), `PLACE_DENSITY = 0.55`, `FASTROUTE_TCL` left empty and `ROUTING_LAYER_ADJUSTMENT = 0.5` ran as `signoff sim signoff/pll.toml flow` on commit 157cd85 at two threads:

| Stage | Wall time |
| --- | --- |
| synthesis | 78 s |
| floorplan | 64 s |
| placement | 153 s |
| clock tree | 118 s |
| global route (pin access 144 s, timing repair 173 s) | 392 s |
| detailed route | 1,284 s |
| fill, merge and report | 52 s |
| whole flow | 2,141 s (35.7 min) |

The router went from 2,527 violations through 892, 728, 50 and 3 to 0 in six iterations (954 s). Three antenna diodes were then added and the second pass (pin access 172 s, then 113 violations to 0) took about 5 minutes. The bench printed 0 routing violations, a slow-corner slack of -14.659 ns and a fast-corner slack of -0.031 ns, with 65.3 CPU minutes and 36.7 minutes of wall time.

The fast-corner figure is a setup miss on the path from `p2[2]` to the second pole (10.221 ns of arrival). Hold was 0.19 ns at both corners. That path belongs to the datapath that also misses the slow corner, and timing repair treats only the worst 5 % of endpoints, all of them at the slow corner, so the fast-corner margin there is set by placement alone and moves by a few tens of picoseconds between placements. For this reason the flow configuration keeps its stock settings until that datapath has been rebuilt. The settings above should then be run again, with their fast-corner slack checked.

The per-layer adjustment in the table halves the violations again, but the stock flow takes per-layer values only from a global-route script of the design's own (`FASTROUTE_TCL`). That script would also keep the clock on met3 and above, which an empty `FASTROUTE_TCL` does not.

With the stock settings, the fast corner moved in the same way once the stage-2 decode gained its few gates for a late node 0. The clean-clone CI run of commit 5573ddc gave -0.335 ns of setup slack at ff_n40C_1v95, against +0.018 ns at cb68826, and -15.65 ns at the slow corner. The fast-corner row is therefore open again until the datapath is rebuilt.

## Settings in use

The flow now places with one site of padding each side at a density of 0.55, and its global route takes the per-layer adjustments from the design's own script (`flow/fastroute.tcl`: met1 0.7, met2 0.5, met3 to met5 0.3), which keeps the clock on the stock layers. The stock flow was one of the three benches that set the length of CI: 67 minutes of wall time and 96.3 CPU minutes in the clean-clone run of commit 3006354, beside 74.5 minutes for the loop bench and 69 for the converter bench.

The flow bench with these settings (`signoff sim signoff/pll.toml flow`, on the logic of commit b561667, with four converter simulations on the machine beside it) took 2,153 s of wall time and printed `cpu_min = 60.54`. Detailed routing took 1,005 s and went from 1,614 violations through 262, 184 and 7 to 0. The slacks with the 5 % derate were -17.495 ns at the slow corner and -0.826 ns at the fast corner, against -17.24 and -0.750 ns with the stock settings at abc9498, so the fast-corner margin moved by a placement's worth, as before, and both rows stay open until the datapath is rebuilt.
