# Where the write cycle's time goes

Bench `rw` at ss_cold, 1.62 V, lowrange=0, on a copy of its deck that also saves the write path's nets, from `make write-cycle` (signoff output in `write-cycle.log`): once with the extracted write-assist core (the rest schematic), once on the schematic (`--schematic`), both at the deck's clock, and once more with the extracted core and a 10 ns clock, listed below the table. Each edge is taken at half the supply, in the write cycle with the latest WDONE, as the first edge after the one in its 'after' column, and its step is the time from that edge. A write that follows a write gets its boost only once REC has fallen, so the last line bounds the clock for back-to-back boosted writes. The whole-macro deck's largest time step is 100 ps (`doc/notes/rw-time-step.md`), so every time is slightly late in both columns.

| edge | after | schematic, from CLK (ns) | extracted, from CLK (ns) | schematic, step (ns) | extracted, step (ns) | extracted less schematic (ns) |
|---|---|---|---|---|---|---|
| CLK rises |  | 0.00 | 0.00 | 0.00 | 0.00 | +0.00 |
| WE rises | CLK rises | 0.98 | 1.00 | 0.98 | 1.00 | +0.02 |
| select (WEI) rises | WE rises | 1.17 | 1.29 | 0.18 | 0.29 | +0.10 |
| replica bitline RBLW falls | select (WEI) rises | 1.35 | 1.64 | 0.19 | 0.35 | +0.16 |
| fire latch (FIRE) rises | replica bitline RBLW falls | 1.58 | 2.08 | 0.23 | 0.44 | +0.21 |
| plate command (WS1) rises | fire latch (FIRE) rises | 2.16 | 3.25 | 0.59 | 1.17 | +0.58 |
| PLATE falls | plate command (WS1) rises | 2.59 | 3.95 | 0.43 | 0.70 | +0.27 |
| re-clamp (REC) rises | PLATE falls | 2.86 | 4.40 | 0.27 | 0.45 | +0.18 |
| WDONE rises | re-clamp (REC) rises | 3.00 | 4.62 | 0.15 | 0.22 | +0.07 |
| WE falls | WDONE rises | 4.32 | 6.02 | 1.32 | 1.40 | +0.08 |
| controller's done falls | WE falls | 4.52 | 6.22 | 0.20 | 0.20 | +0.00 |
| FIRE falls | WE falls | 4.51 | 6.31 | 0.19 | 0.29 | +0.10 |
| WS1 falls | FIRE falls | 4.74 | 6.71 | 0.22 | 0.39 | +0.17 |
| PLATE rises | WS1 falls | 5.49 | 7.84 | 0.75 | 1.14 | +0.39 |
| REC falls | PLATE rises | 5.82 | 8.42 | 0.33 | 0.58 | +0.25 |


- schematic, the deck's clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -38.2, -43.4, -186.3, -185.7 mV.
- schematic, write at 2.17 ns: WDONE at 3.00 ns, REC back at 5.82 ns.
- schematic, write at 18.17 ns: WDONE at 2.92 ns, REC back at 5.73 ns.
- schematic, write at 58.17 ns: WDONE at 2.69 ns, REC back at 5.54 ns.
- schematic, write at 66.17 ns: WDONE at 2.66 ns, REC back at 5.50 ns.
- extracted, the deck's clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -13.2, -13.3, -143.0, -146.6 mV.
- extracted, write at 2.17 ns: WDONE at 4.62 ns, REC back at 8.42 ns.
- extracted, write at 18.17 ns: WDONE at 4.60 ns, REC back at 8.43 ns.
- extracted, write at 58.17 ns: WDONE at 3.91 ns, REC back at 7.71 ns.
- extracted, write at 66.17 ns: no edge 'PLATE falls' after the one it follows.
- extracted at 10 ns, a 10 ns clock: 4 timed write cycles, 0 errors; the deepest boost of each write in order: -13.6, -13.3, -142.8, -146.0 mV.
- extracted at 10 ns, write at 2.17 ns: WDONE at 4.64 ns, REC back at 8.41 ns.
- extracted at 10 ns, write at 22.17 ns: WDONE at 4.64 ns, REC back at 8.45 ns.
- extracted at 10 ns, write at 72.17 ns: WDONE at 3.93 ns, REC back at 7.68 ns.
- extracted at 10 ns, write at 82.17 ns: WDONE at 3.92 ns, REC back at 7.68 ns.
