# Whole-IP deck's time before its transient

## Symptom

Each run of the whole-IP deck spends about a minute before its first time point, which had been
put down to reading the whole standard-cell library that signoff's corner header includes.

## Cause

The library is read quickly. We ran the loop bench's held-code deck at tt up to its second time
point (2 ps) twice side by side, once with signoff's header and once with a header that includes
only the two kit cells the deck needs beyond those in the leaf netlist (in signoff's ngspice setup,
schematic).

| Header | Netlist loading (s) | Subcircuit expansion (s) | Parsing (s) | Analysis (s) | Total (s) |
| --- | --- | --- | --- | --- | --- |
| whole library | 0.63 | 9.3 | 4.0 | 31.3 | 41.2 |
| used cells only | 0.74 | 10.6 | 4.6 | 29.0 | 40.3 |

The analysis time is the operating point of the standby state (2,437 Newton iterations, of which
127 were the transient's own), and expansion and parsing the 1,150 transistors with their body
networks. Loading the library without instancing anything took 0.4 s in a deck of its own.

## Fix

The loop bench writes a header with only the kit cells that its decks instance and no netlist
defines, and fails when a cell is defined nowhere. That keeps the deck's own cells in view but
saves no measurable time. The minute is the operating point and the expansion, which every run
of the deck pays, three times in a bench run.
