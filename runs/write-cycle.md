# Where the write cycle's time goes

Bench `rw` at ss_cold, 1.62 V, lowrange=0, on a copy of its deck that also saves the write path's nets, from `make write-cycle` (signoff output in `write-cycle.log`): once with the extracted write-assist core (the rest schematic), once on the schematic (`--schematic`), both at the deck's clock, and once more with the extracted core and a 10 ns clock, listed below the table. Each edge is taken at half the supply, in the write cycle with the latest WDONE, as the first edge after the one in its 'after' column, and its step is the time from that edge. A write that follows a write gets its boost only once REC has fallen, so the last line bounds the clock for back-to-back boosted writes. The whole-macro deck's largest time step is 100 ps (`doc/notes/rw-time-step.md`), so every time is slightly late in both columns.

| edge | after | schematic, from CLK (ns) | extracted, from CLK (ns) | schematic, step (ns) | extracted, step (ns) | extracted less schematic (ns) |
|---|---|---|---|---|---|---|
| CLK rises |  | 0.00 | 0.00 | 0.00 | 0.00 | +0.00 |
| WE rises | CLK rises | 1.05 | 1.14 | 1.05 | 1.14 | +0.09 |
| select (WEI) rises | WE rises | 1.30 | 1.55 | 0.24 | 0.40 | +0.16 |
| replica bitline RBLW falls | select (WEI) rises | 1.49 | 1.91 | 0.20 | 0.37 | +0.17 |
| fire latch (FIRE) rises | replica bitline RBLW falls | 1.70 | 2.34 | 0.21 | 0.42 | +0.22 |
| plate command (WS1) rises | fire latch (FIRE) rises | 2.30 | 3.52 | 0.60 | 1.18 | +0.59 |
| PLATE falls | plate command (WS1) rises | 2.72 | 4.19 | 0.43 | 0.67 | +0.25 |
| re-clamp (REC) rises | PLATE falls | 2.98 | 4.65 | 0.26 | 0.46 | +0.20 |
| WDONE rises | re-clamp (REC) rises | 3.13 | 4.87 | 0.14 | 0.22 | +0.08 |
| WE falls | WDONE rises | 4.44 | 6.26 | 1.32 | 1.39 | +0.07 |
| controller's done falls | WE falls | 5.45 | 7.43 | 1.01 | 1.17 | +0.16 |
| FIRE falls | WE falls | 4.81 | 6.81 | 0.36 | 0.55 | +0.19 |
| WS1 falls | FIRE falls | 5.51 | 8.23 | 0.70 | 1.42 | +0.72 |
| PLATE rises | WS1 falls | 6.64 | 10.02 | 1.13 | 1.78 | +0.65 |
| REC falls | PLATE rises | 6.95 | 10.59 | 0.31 | 0.57 | +0.26 |


- schematic, the deck's clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -38.5, -32.9, -188.3, -189.9 mV.
- schematic, write at 2.17 ns: WDONE at 3.13 ns, REC back at 6.95 ns.
- schematic, write at 18.17 ns: WDONE at 3.10 ns, REC back at 6.96 ns.
- schematic, write at 58.17 ns: WDONE at 2.84 ns, REC back at 6.68 ns.
- schematic, write at 66.17 ns: WDONE at 2.82 ns, REC back at 6.67 ns.
- extracted, the deck's clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -13.2, -13.3, -147.5, 2.9 mV.
- extracted, write at 2.17 ns: WDONE at 4.85 ns, REC back at 10.55 ns.
- extracted, write at 18.17 ns: WDONE at 4.87 ns, REC back at 10.59 ns.
- extracted, write at 58.17 ns: WDONE at 4.16 ns, REC back at 9.87 ns.
- extracted, write at 66.17 ns: no edge 'WDONE rises' after the one it follows.
- extracted at 10 ns, a 10 ns clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -12.4, -13.5, -147.4, -148.8 mV.
- extracted at 10 ns, write at 2.17 ns: WDONE at 4.84 ns, REC back at 10.59 ns.
- extracted at 10 ns, write at 22.17 ns: WDONE at 4.85 ns, REC back at 10.63 ns.
- extracted at 10 ns, write at 72.17 ns: WDONE at 4.15 ns, REC back at 9.87 ns.
- extracted at 10 ns, write at 82.17 ns: WDONE at 4.17 ns, REC back at 9.88 ns.
