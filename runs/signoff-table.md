# Sign-off table

Written by `signoff run -j 5 signoff/sram16x16.toml` (spec/table.md of its output) in the run of `.ci/run` on a fresh clone of commit 5944c98, whose circuits and benches are the ones committed here. Every figure is from the schematic; nothing is drawn yet. Verdict: SIGNOFF OPEN, 24 minutes of wall time.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK rise to valid Q into 10 fF, nominal range at 1.62 V, transistors with the extracted write-assist core | at most 4 | 2.1369 | ns | ss_cold vdd=1.62 | 1.441 | 2.1369 | met on the schematic |
| Read access, CLK rise to valid Q into 10 fF, low range at 1.40 V, transistors with the extracted write-assist core | at most 9 | 3.1477 | ns | ss_cold lowrange=1 vdd=1.4 | 1.8968 | 3.1477 | met on the schematic |
| Bitline boost (lowest written-bitline voltage) at 1.40 V, low range, extracted write-assist core | at least -300, at most -150 | -198.06 | mV | ff_hot lowrange=1 vdd=1.4 | -247.28 | -198.06 | met on the schematic |
| Bitline boost at 1.98 V, nominal range, extracted write-assist core: no deeper than -100 mV | at least -100 | -48.222 | mV | ss_cold vdd=1.98 | -48.222 | -33.826 | met on the schematic |
| Boosted write at 1.40 V, slow-NMOS fast-PMOS corner, 0 C, 40-sample fixed-seed mismatch run, transistors: wordline pulse left when the slowest cell of the word flips | at least 20 | 90.67 | % | snfp_cold lowrange=1 vdd=1.4 sample 7 | 90.67 | 91.92 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C, schematic bitcell: mean of 40 samples (the bar of the specification is the goal rsnm_4sigma_mv) | at least 50 | 309.79 | mV | fnsp_hot vdd=1.4, mean of 40 samples | 309.79 | 309.79 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C: standard deviation of the same 40 samples, which the goal rsnm_4sigma_mv uses; it has no bar of its own | no limit | 9.114 | mV | fnsp_hot vdd=1.4, sigma of 40 samples | 9.114 | 9.114 | measured on the schematic (stretch) |
| Energy per 16-bit write cycle at 1.8 V, 27 C, typical corner, transistors | at most 7 | 8.9986 | pJ | tt vdd=1.8 | 8.9986 | 8.9986 | missed on the schematic |
| Writes and reads back complementary words at addresses 0 and 15 at the typical corner alone, 1.8 V: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, nominal range at both supply edges: bit errors | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, low range at 1.40 V: bit errors | at most 0 | 0 |  | tt lowrange=1 vdd=1.4 | 0 | 0 | met on the schematic |
| Wbias generator start-up in the nominal range: from the supply ramp's end, or from RANGE falling, to Wbias within 2% of its final value | at most 100 | 22.151 | ns | ss_cold | 3.3741 | 22.151 | met on the schematic |
| Real-number model against the extracted write-assist core: largest boost error over the supply points of both ranges | at most 25 |  | mV |  |  |  | not measured |
| Self-checking bench of the March C- controller around the model (Verilator): failures | at most 0 |  |  |  |  |  | not measured |
| Reset test of the March C- controller in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow on sky130hd: DRC and routing violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate that the flow's timing applies, early and late | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack at the slow corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Stretch: boosted write at 1.30 V, low range, every corner: wordline pulse left when the slowest cell flips | at least 20 | 91.07 | % | ff_hot lowrange=1 vdd=1.3 | 91.07 | 92.62 | met on the schematic (stretch) |
| Stretch: bitcell leakage at 1.62 V, fast corner, 85 C, per bit | at most 1 | 0.25177 | nA | ff_hot vdd=1.62 | 0.25177 | 0.25177 | met on the schematic (stretch) |
| Smallest bitline split at SAE, signed by the data, over every read and column of rw, nominal range | at least 120 | 1311.5 | mV | ff_hot vdd=1.62 | 1311.5 | 1751 | met on the schematic |
| Smallest bitline split at SAE, signed by the data, over every read and column of rw, low range at 1.40 V | at least 120 | 1180.7 | mV | ff_hot lowrange=1 vdd=1.4 | 1180.7 | 1336.9 | met on the schematic |
| Sense-amplifier input offset, 40-sample fixed-seed mismatch run, at the corner and supply with the smallest split | at most 10 | 6.0769 | mV | ss_cold lowrange=1 vdd=1.4, sigma of 40 samples | 6.0769 | 6.0769 | met on the schematic |
| Supply ramp with the cycle latch set and the bitlines low, one idle clock, then writes and reads: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-assist core alone with real half-bitline loads, one column flipping and one already holding the data: boost of each written bitline, low range at 1.40 V | at least -300, at most -150 | -253.23 | mV | ss_cold lowrange=1 vdd=1.4 | -253.23 | -203.18 | met on the schematic |
