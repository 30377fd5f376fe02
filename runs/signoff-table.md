| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK rise to valid Q into 10 fF, nominal range at 1.62 V, transistors with the extracted write-assist core | at most 4 | 2.2131 | ns | ss_cold vdd=1.62 | 1.4927 | 2.2131 | met on the schematic |
| Read access, CLK rise to valid Q into 10 fF, low range at 1.40 V, transistors with the extracted write-assist core | at most 9 | 3.3003 | ns | ss_cold lowrange=1 vdd=1.4 | 1.9604 | 3.3003 | met on the schematic |
| Bitline boost (lowest written-bitline voltage) at 1.40 V, low range, extracted write-assist core | at least -300, at most -150 | -295.69 | mV | ss_cold lowrange=1 vdd=1.4 | -295.69 | -220.51 | met on the schematic |
| Bitline boost at 1.98 V, nominal range, extracted write-assist core: no deeper than -100 mV | at least -100 | -30.315 | mV | ss_cold vdd=1.98 | -30.315 | -12.889 | met on the schematic |
| Boosted write at 1.40 V, slow-NMOS fast-PMOS corner, 0 C, 40-sample fixed-seed mismatch run, transistors: wordline pulse left when the slowest cell of the word flips | at least 20 | 90.68 | % | snfp_cold lowrange=1 vdd=1.4 sample 8 | 90.68 | 93.01 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C, schematic bitcell: mean of 40 samples (the bar of the specification is the goal rsnm_4sigma_mv) | at least 50 | 309.79 | mV | fnsp_hot vdd=1.4, mean of 40 samples | 309.79 | 309.79 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C: standard deviation of the same 40 samples, which the goal rsnm_4sigma_mv uses; it has no bar of its own | no limit | 9.114 | mV | fnsp_hot vdd=1.4, sigma of 40 samples | 9.114 | 9.114 | measured on the schematic (stretch) |
| Energy per 16-bit write cycle at 1.8 V, 27 C, typical corner, transistors | at most 7 | 8.7565 | pJ | tt vdd=1.8 | 8.7565 | 8.7565 | missed on the schematic |
| Writes and reads back complementary words at addresses 0 and 15 at the typical corner alone, 1.8 V: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, nominal range at both supply edges: bit errors | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, low range at 1.40 V: bit errors | at most 0 | 0 |  | tt lowrange=1 vdd=1.4 | 0 | 0 | met on the schematic |
| Wbias generator start-up in the nominal range: from the supply ramp's end, or from RANGE falling, to Wbias within 2% of its final value | at most 100 | 42.75 | ns | tt | 20.204 | 42.75 | met on the schematic |
| Real-number model against the extracted write-assist core: largest boost error over the supply points of both ranges | at most 25 |  | mV |  |  |  | not measured |
| Self-checking bench of the March C- controller around the model (Verilator): failures | at most 0 |  |  |  |  |  | not measured |
| Reset test of the March C- controller in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow on sky130hd: DRC and routing violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate that the flow's timing applies, early and late | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack at the slow corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with the derate | at least 0 |  | ns |  |  |  | not measured |
| Stretch: boosted write at 1.30 V, low range, every corner: wordline pulse left when the slowest cell flips | at least 20 | 92.69 | % | ff_hot lowrange=1 vdd=1.3 | 92.69 | 94.36 | met on the schematic (stretch) |
| Stretch: bitcell leakage at 1.62 V, fast corner, 85 C, per bit | at most 1 | 0.25177 | nA | ff_hot vdd=1.62 | 0.25177 | 0.25177 | met on the schematic (stretch) |
| Smallest bitline split at SAE, signed by the data, over every read and column of rw, nominal range | at least 120 | 277.49 | mV | fnsp_hot vdd=1.62 | 277.49 | 405.81 | met on the schematic |
| Smallest bitline split at SAE, signed by the data, over every read and column of rw, low range at 1.40 V | at least 120 | 216.92 | mV | ss_cold lowrange=1 vdd=1.4 | 216.92 | 268.32 | met on the schematic |
| Sense-amplifier input offset, 40-sample fixed-seed mismatch run, at the corner and supply with the smallest split | at most 10 | 6.0547 | mV | ss_cold lowrange=1 vdd=1.4, sigma of 40 samples | 6.0547 | 6.0547 | met on the schematic |
| Supply ramp with the cycle latch set and the bitlines low, one idle clock, then writes and reads: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-assist core alone with real half-bitline loads, flipping and non-flipping columns: boost of each written bitline, low range at 1.40 V | at least -300, at most -150 | -296.2 | mV | ss_cold lowrange=1 vdd=1.4 | -296.2 | -231.57 | met on the schematic |
| Core bench, column whose accessed cell is weakened (long pass gates, wide pull-ups) so that it writes only with the assist: its boost, low range at 1.40 V | at least -300, at most -150 | -154.48 | mV | ff_hot lowrange=1 vdd=1.4 | -286.45 | -154.48 | met on the schematic |
| Core bench, weakened cell: wordline pulse left when it flips, low range at 1.40 V | at least 20 | 62.637 | % | ff_hot lowrange=1 vdd=1.4 | 62.637 | 70.594 | met on the schematic |
| Core bench, weakened cell's bitline from its flip until the wordline falls: highest voltage, low range at 1.40 V | at most 30 | -4.2056 | mV | snfp_cold lowrange=1 vdd=1.4 | -21.433 | -4.2056 | met on the schematic |
| Core bench, boost of every written bitline at 1.62 V in the nominal range, where the attenuation has begun | at least -250, at most -80 | -120.43 | mV | snfp_cold vdd=1.62 | -144.75 | -120.43 | met on the schematic |
| Core bench, boost of every written bitline at 1.98 V in the nominal range | at least -100 | -17.16 | mV | ss_cold vdd=1.98 | -17.16 | -10.27 | met on the schematic |
| Core bench, nominal range: how much deeper the boost is at 1.80 V than at 1.62 V | at most 0 | 2.06 | mV | fnsp_hot | -129.57 | 2.06 | missed on the schematic |
| Core bench, nominal range: how much deeper the boost is at 1.98 V than at 1.80 V | at most 15 | 1.98 | mV | ss_cold | 1.11 | 1.98 | met on the schematic |
| Core bench, six boosted writes of both data into row 8: unselected cells of the two full columns that lost their data | at most 0 | 0 |  | ff_hot lowrange=1 vdd=1.6 | 0 | 0 | met on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline, low range at 1.40 V | at least -300, at most -150 | -301.78 | mV | ss_cold lowrange=1 vdd=1.4 sample 18 | -301.78 | -224.42 | missed on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of the weakened cell's column, low range at 1.40 V | at least -300, at most -150 | -307.67 | mV | ss_cold lowrange=1 vdd=1.4 sample 31 | -307.67 | -145.62 | missed on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline at 1.98 V, nominal range | at least -100 | -17.68 | mV | ss_cold vdd=1.98 sample 23 | -17.68 | -15.79 | met on the schematic |
