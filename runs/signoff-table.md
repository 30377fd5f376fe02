| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK rise to valid Q into 10 fF, nominal range at 1.62 V, transistors with the extracted write-assist core | at most 4 | 2.229 | ns | ss_cold vdd=1.62 | 1.4938 | 2.229 | met on the schematic |
| Read access, CLK rise to valid Q into 10 fF, low range at 1.40 V, transistors with the extracted write-assist core | at most 9 | 3.2834 | ns | ss_cold lowrange=1 vdd=1.4 | 1.9617 | 3.2834 | met on the schematic |
| Bitline boost (lowest written-bitline voltage) at 1.40 V, low range, extracted write-assist core | at least -300, at most -150 | -250.69 | mV | ss_cold lowrange=1 vdd=1.4 | -250.69 | -206.86 | met on the schematic |
| Bitline boost at 1.98 V, nominal range, extracted write-assist core: no deeper than -100 mV | at least -100 | -17.865 | mV | snfp_cold vdd=1.98 | -17.865 | -14.317 | met on the schematic |
| Boosted write at 1.40 V, slow-NMOS fast-PMOS corner, 0 C, 40-sample fixed-seed mismatch run, transistors: wordline pulse left when the slowest cell of the word flips | at least 20 | 79.66 | % | snfp_cold lowrange=1 vdd=1.4 sample 28 | 79.66 | 83.65 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C, schematic bitcell: mean of 40 samples (the bar of the specification is the goal rsnm_4sigma_mv) | at least 50 | 309.79 | mV | fnsp_hot vdd=1.4, mean of 40 samples | 309.79 | 309.79 | met on the schematic |
| Read static noise margin at 1.40 V, fast-NMOS slow-PMOS corner, 85 C: standard deviation of the same 40 samples, which the goal rsnm_4sigma_mv uses; it has no bar of its own | no limit | 9.114 | mV | fnsp_hot vdd=1.4, sigma of 40 samples | 9.114 | 9.114 | measured on the schematic (stretch) |
| Energy per 16-bit write cycle at 1.8 V, 27 C, typical corner, transistors | at most 7 | 17.002 | pJ | tt vdd=1.8 | 17.002 | 17.002 | missed on the schematic |
| Writes and reads back complementary words at addresses 0 and 15 at the typical corner alone, 1.8 V: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, nominal range at both supply edges: bit errors | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Writes and reads back complementary words at addresses 0 and 15, low range at 1.40 V: bit errors | at most 0 | 0 |  | tt lowrange=1 vdd=1.4 | 0 | 0 | met on the schematic |
| Wbias generator start-up in the nominal range: from the supply ramp's end, or from RANGE falling, to Wbias within 2% of its final value | at most 100 | 42.75 | ns | tt | 19.987 | 42.75 | met on the schematic |
| Real-number model against the extracted write-assist core: largest boost error over the supply points of both ranges | at most 25 | 23.74 | mV | snfp_cold | 1.03 | 23.74 | met on the schematic |
| Self-checking bench of the March C- controller around the model (Verilator): failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test of the March C- controller in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: DRC and routing violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip-variation derate that the flow's timing applies, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner with the derate | at least 0 | 0.7659 | ns | tt | 0.7659 | 0.7659 | met |
| Worst hold slack at the slow corner with the derate | at least 0 | 0.4033 | ns | tt | 0.4033 | 0.4033 | met |
| Worst setup slack at the fast corner with the derate | at least 0 | 2.216 | ns | tt | 2.216 | 2.216 | met |
| Worst hold slack at the fast corner with the derate | at least 0 | 0.0628 | ns | tt | 0.0628 | 0.0628 | met |
| Stretch: boosted write at 1.30 V, low range, every corner: wordline pulse left when the slowest cell flips | at least 20 | 79.82 | % | ff_hot lowrange=1 vdd=1.3 | 79.82 | 82.48 | met on the schematic (stretch) |
| Stretch: bitcell leakage at 1.62 V, fast corner, 85 C, per bit | at most 1 | 0.25177 | nA | ff_hot vdd=1.62 | 0.25177 | 0.25177 | met on the schematic (stretch) |
| Smallest split between the sense amplifier's own nodes SA and SAB as SAE rises, signed by the data, over every read and column of rw, nominal range | at least 120 | 253.79 | mV | ff_hot vdd=1.62 | 253.79 | 394.05 | met on the schematic |
| Smallest split between the sense amplifier's own nodes SA and SAB as SAE rises, signed by the data, over every read and column of rw, low range at 1.40 V | at least 120 | 215.58 | mV | tt lowrange=1 vdd=1.4 | 215.58 | 269.23 | met on the schematic |
| Sense-amplifier input offset, 40-sample fixed-seed mismatch run, at the corner and supply with the smallest split | at most 10 | 6.0547 | mV | ss_cold lowrange=1 vdd=1.4, sigma of 40 samples | 6.0547 | 6.0547 | met on the schematic |
| Energy of a 16-bit read cycle at 1.8 V, 27 C, typical corner, transistors with the extracted write-assist core, from the read that follows the energy bench's idle cycles | no limit | 7.3589 | pJ | tt vdd=1.8 | 7.3589 | 7.3589 | measured on the schematic (stretch) |
| Supply current over an idle cycle with the clock running (CEN high, 8 ns period) at 1.8 V, 27 C, typical corner | no limit | 45.836 | uA | tt vdd=1.8 | 45.836 | 45.836 | measured on the schematic (stretch) |
| Supply ramp with the cycle latch set and the bitlines low, one idle clock, then writes and reads: bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-assist core alone with real half-bitline loads, flipping and non-flipping columns: boost of each written bitline, low range at 1.40 V | at least -300, at most -150 | -255.39 | mV | ss_cold lowrange=1 vdd=1.4 | -255.39 | -216.14 | met on the schematic |
| Core bench, column whose accessed cell is weakened (long pass gates, wide pull-ups) so that it writes only with the assist: its boost, low range at 1.40 V | at least -300, at most -150 | -93.3 | mV | ff_hot lowrange=1 vdd=1.4 | -290.13 | -93.3 | missed on the schematic |
| Core bench, weakened cell: wordline pulse left when it flips, low range at 1.40 V | at least 20 |  | % |  |  |  | not measured |
| Core bench, weakened cell's bitline from its flip until the wordline falls: highest voltage, low range at 1.40 V | at most 30 |  | mV |  |  |  | not measured |
| Core bench: from the last data slice's Nd gate falling through 0.3 V to PLATEL at half swing, low range at 1.40 V | at least 0, at most 0.25 | 0.48784 | ns | ss_cold lowrange=1 vdd=1.4 | 0.30403 | 0.48784 | missed on the schematic |
| Core bench, boost of every written bitline at 1.62 V in the nominal range, where the attenuation has begun | at least -250, at most -80 | -137.07 | mV | snfp_cold vdd=1.62 | -156.03 | -137.07 | met on the schematic |
| Core bench, boost of every written bitline at 1.98 V in the nominal range | at least -100 | -17.59 | mV | ss_cold vdd=1.98 | -17.59 | -15.88 | met on the schematic |
| Core bench, nominal range: how much deeper the boost is at 1.80 V than at 1.62 V | at most 0 | 1.99 | mV | fnsp_hot | -140.51 | 1.99 | missed |
| Core bench, nominal range: how much deeper the boost is at 1.98 V than at 1.80 V | at most 15 | 2.08 | mV | ss_cold | 1.61 | 2.08 | met |
| Core bench, nominal range, 1.62 to 1.98 V in 60 mV steps: largest change of the boost between neighbouring supplies | at most 60 | 150.97 | mV | ss_cold | 0.56 | 150.97 | missed |
| Core bench, six boosted writes of both data into row 8: unselected cells of the two full columns that lost their data | at most 0 | 0 |  | ff_hot lowrange=1 vdd=1.6 | 0 | 0 | met on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline, low range at 1.40 V | at least -300, at most -150 | -262.99 | mV | ss_cold lowrange=1 vdd=1.4 sample 37 | -262.99 | -211.53 | met on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of the weakened cell's column, low range at 1.40 V | at least -300, at most -150 | -86.64 | mV | ff_hot lowrange=1 vdd=1.4 sample 7 | -295 | -86.64 | missed on the schematic |
| Core bench, 40-sample fixed-seed mismatch run: boost of every written bitline at 1.98 V, nominal range | at least -100 | -18.11 | mV | ss_cold vdd=1.98 sample 21 | -18.11 | -17.05 | met on the schematic |
| Real-number model calibrated on the extracted core: its boost at 1.40 V, low range, against the design's own target of -180 to -270 mV, which sits inside the specification's -150 to -300 mV | at least -270, at most -180 | -235.04 | mV | tt | -235.04 | -235.04 | met on the schematic |
