# Standby starts lost to gmin stepping

## Symptom

The standby bench judges the IP's standby state unique when the operating point solved plainly
and the ones solved with every state node started high and started low agree. At tt the all-low
starts of both cases (standby and the wake start) did not converge by Newton within ngspice's
default 100 iterations. ngspice then fell back to dynamic gmin stepping, and the bench still
counted 0 of 517 state nodes differing. At ff every one of the six operating points, the plain
ones included, went through gmin stepping.

## Cause

A `.nodeset` only holds its node through the first Newton iterations. Gmin stepping starts again
from a large conductance on every node and never applies the nodesets, so a solution reached that
way says nothing of the levels it was meant to start from. The count was therefore blind to a
second solution at those starts. The CML divider's four latch outputs were not started either,
because they are nets of `pll` itself and the bench set only nodes inside the blocks.

## Fix

- The decks raise the DC iteration limit to 400. At tt and ss every start then converges by
  Newton, and the count is unchanged: 0 of 521 state nodes differ at both corners (signoff sim
  standby, schematic).
- The latch outputs `i_p`, `i_n`, `q_p` and `q_n` are started with the other state nodes.
- The bench reads each started run's log for gmin or source stepping, prints
  `starts_fallen_back`, and with any such start gives no `state_nodes_differing` and fails,
  because uniqueness is then undecided.

## Still open at ff

At ff all four starts still fall back at 400 iterations, and the all-high start also at 1,000,
which took 269 s. Two other ways were tried on the ff decks by hand and dropped:
- `.ic` at the starting levels with a 50 ns transient holds the levels through the operating
  point (ngspice keeps `.ic` through gmin stepping in a transient's operating point) and then
  releases them. 75 and 83 state nodes ended apart from the plain solution. Most are counter
  and divider nodes that only leakage holds in standby, such as `xtdc.xcount1.a0` at 0.87 V in
  the plain solution, and they keep their starting charge far longer than 50 ns. That measures
  retention, not the DC uniqueness that the wake from the operating point depends on.
- Every node started from that held operating point, not only the state nodes, still fell back
  to gmin stepping.

`standby_unique` stays open at ff with `starts_fallen_back = 4` until Newton converges there.
