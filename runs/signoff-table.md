| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK rise to valid Q into 10 fF, nominal range at 1.62 V, transistors with the extracted write-assist core | at most 4 | 2.2377 | ns | ss_cold vdd=1.62 | 1.5176 | 2.2377 | met on the schematic |
| Read access, CLK rise to valid Q into 10 fF, low range at 1.40 V, transistors with the extracted write-assist core | at most 9 | 3.3211 | ns | ss_cold lowrange=1 vdd=1.4 | 1.9805 | 3.3211 | met on the schematic |
| Bitline boost (lowest written-bitline voltage) at 1.40 V, low range, extracted write-assist core | at least -300, at most -150 | -250.56 | mV | ss_cold lowrange=1 vdd=1.4 | -250.56 | -200.88 | met on the schematic |
| Bitline boost at 1.98 V, nominal range, extracted write-assist core: no deeper than -100 mV | at least -100 | -19.992 | mV | fnsp_hot vdd=1.98 | -19.992 | -14.46 | met on the schematic |
| Boosted write at 1.40 V, slow-NMOS fast-PMOS corner, 0 C, 40-sample fixed-seed mismatch run, transistors: wordline pulse left when the slowest cell of the word flips | at least 20 | 90.42 | % | snfp_cold lowrange=1 vdd=1.4 sample 13 | 90.42 | 92.17 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C, schematic bitcell: mean of 40 samples (the bar of the specification is the goal rsnm_4sigma_mv) | at least 50 | 309.79 | mV | fnsp_hot vdd=1.4, mean of 40 samples | 309.79 | 309.79 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C: standard deviation of the same 40 samples, which the goal rsnm_4sigma_mv uses; it has no bar of its own | no limit | 9.114 | mV | fnsp_hot vdd=1.4, sigma of 40 samples | 9.114 | 9.114 | measured on the schematic (stretch) |
| Energy per 16-bit write cycle at 1.8 V, 27 C, typical corner, transistors | at most 7 | 16.453 | pJ | tt vdd=1.8 | 16.453 | 16.453 | missed on the schematic |
| Writes and reads back complementary words at addresses 0 and 15 at the typical corner alone, 1.8 V: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, nominal range at both supply edges: bit errors | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, low range at 1.40 V: bit errors | at most 0 | 0 |  | tt lowrange=1 vdd=1.4 | 0 | 0 | met on the schematic |
| Wbias generator start-up in the nominal range: from the supply ramp's end, or from RANGE falling, to Wbias within 2% of its final value | at most 100 | 42.75 | ns | tt | 19.987 | 42.75 | met on the schematic |
| Real-number model against the extracted write-assist core: largest boost error over the supply points of both ranges | at most 25 | 22.75 | mV | snfp_cold | 1.06 | 22.75 | met on the schematic |
| Self-checking bench of the March C- controller around the model (Verilator): failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test of the March C- controller in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: DRC and routing violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip-variation derate that the flow's timing applies, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner with the derate | at least 0 | 0.4073 | ns | tt | 0.4073 | 0.4073 | met |
| Worst hold slack at the slow corner with the derate | at least 0 | 0.3996 | ns | tt | 0.3996 | 0.3996 | met |
| Worst setup slack at the fast corner with the derate | at least 0 | 1.5173 | ns | tt | 1.5173 | 1.5173 | met |
| Worst hold slack at the fast corner with the derate | at least 0 | 0.0621 | ns | tt | 0.0621 | 0.0621 | met |
| Stretch: boosted write at 1.30 V, low range, every corner: wordline pulse left when the slowest cell flips | at least 20 | 89.85 | % | ff_hot lowrange=1 vdd=1.3 | 89.85 | 92.85 | met on the schematic (stretch) |
| Stretch: bitcell leakage at 1.62 V, fast corner, 85 C, per bit | at most 1 | 0.25177 | nA | ff_hot vdd=1.62 | 0.25177 | 0.25177 | met on the schematic (stretch) |
| Smallest split between the sense amplifier's own nodes SA and SAB as SAE rises, signed by the data, over every read and column of rw, nominal range | at least 120 | 259.24 | mV | ss_cold vdd=1.62 | 259.24 | 389.61 | met on the schematic |
| Smallest split between the sense amplifier's own nodes SA and SAB as SAE rises, signed by the data, over every read and column of rw, low range at 1.40 V | at least 120 | 207.37 | mV | ss_cold lowrange=1 vdd=1.4 | 207.37 | 263.97 | met on the schematic |
| Sense-amplifier input offset, 40-sample fixed-seed mismatch run, at the corner and supply with the smallest split | at most 10 | 6.0547 | mV | ss_cold lowrange=1 vdd=1.4, sigma of 40 samples | 6.0547 | 6.0547 | met on the schematic |
| Boost of each written bitline in a write that follows a write by one clock, rw at 1.62 V in the nominal range | at least -250, at most -80 | -146.02 | mV | ss_cold vdd=1.62 | -146.6 | -146.02 | met on the schematic |
| Lowest level of each written bitline from WE's fall to the next clock, rw at 1.98 V | at least -100 | -0.6153 | mV | tt vdd=1.98 | -0.6153 | 0.8488 | met on the schematic |
| Energy of a 16-bit read cycle at 1.8 V, 27 C, typical corner, transistors with the extracted write-assist core, from the read that follows the energy bench's idle cycles | no limit | 7.2985 | pJ | tt vdd=1.8 | 7.2985 | 7.2985 | measured on the schematic (stretch) |
| Supply current over an idle cycle with the clock running (CEN high, 8 ns period) at 1.8 V, 27 C, typical corner | no limit | 45.97 | uA | tt vdd=1.8 | 45.97 | 45.97 | measured on the schematic (stretch) |
| Supply ramp with the cycle latch set and the bitlines low, one idle clock, then writes and reads: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-assist core alone with real half-bitline loads, flipping and non-flipping columns: boost of each written bitline, low range at 1.40 V | at least -300, at most -150 | -255.18 | mV | ss_cold lowrange=1 vdd=1.4 | -255.18 | -216.15 | met on the schematic |
| Core bench, column whose accessed cell is weakened (long pass gates, wide pull-ups) so that it writes only with the assist: its boost, low range at 1.40 V | at least -300, at most -150 | -92.83 | mV | ff_hot lowrange=1 vdd=1.4 | -290.12 | -92.83 | missed on the schematic |
| Core bench, weakened cell: wordline pulse left when it flips, low range at 1.40 V | at least 20 |  | % |  |  |  | not measured |
| Core bench, weakened cell's bitline from its flip until the wordline falls: highest voltage, low range at 1.40 V | at most 30 |  | mV |  |  |  | not measured |
| Core bench: from the last data slice's Nd gate falling through 0.3 V to PLATEL at half swing, low range at 1.40 V | at least 0, at most 0.25 | 0.48798 | ns | ss_cold lowrange=1 vdd=1.4 | 0.30433 | 0.48798 | missed on the schematic |
| Core bench, boost of every written bitline at 1.62 V in the nominal range, where the attenuation has begun | at least -250, at most -80 | -137 | mV | snfp_cold vdd=1.62 | -156.09 | -137 | met on the schematic |
| Core bench, boost of every written bitline at 1.98 V in the nominal range | at least -100 | -17.6 | mV | ss_cold vdd=1.98 | -17.6 | -15.86 | met on the schematic |
| Core bench, nominal range: how much deeper the boost is at 1.80 V than at 1.62 V | at most 0 | 1.99 | mV | fnsp_hot | -140.58 | 1.99 | missed |
| Core bench, nominal range: how much deeper the boost is at 1.98 V than at 1.80 V | at most 15 | 2.09 | mV | ss_cold | 1.6 | 2.09 | met |
| Core bench, nominal range, 1.62 to 1.98 V in 60 mV steps: largest change of the boost between neighbouring supplies | at most 60 | 150.89 | mV | ss_cold | 0.56 | 150.89 | missed |
| Core bench, six boosted writes of both data into row 8: unselected cells of the two full columns that lost their data | at most 0 | 0 |  | ff_hot lowrange=1 vdd=1.6 | 0 | 0 | met on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline, low range at 1.40 V | at least -300, at most -150 | -263.1 | mV | ss_cold lowrange=1 vdd=1.4 sample 16 | -263.1 | -211.54 | met on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of the weakened cell's column, low range at 1.40 V | at least -300, at most -150 | -83.51 | mV | ff_hot lowrange=1 vdd=1.4 sample 3 | -294.02 | -83.51 | missed on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline at 1.98 V, nominal range | at least -100 | -18.03 | mV | ss_cold vdd=1.98 sample 8 | -18.03 | -16.98 | met on the schematic |
| Real-number model calibrated on the extracted core: its boost at 1.40 V, low range, against the design's own target of -180 to -270 mV, which sits inside the specification's -150 to -300 mV | at least -270, at most -180 | -234.93 | mV | tt | -234.93 | -234.93 | met on the schematic |
