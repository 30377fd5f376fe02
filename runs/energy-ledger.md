# Write-energy ledger

Bench `energy` at tt, 1.80 V, on a copy of its deck and of `sram16x16` in which every block of the macro takes its supply through its own 0 V source, from `make energy-ledger` at revision 8a75a1d of branch main with uncommitted changes (signoff output in `energy-ledger.log`). It ran once with the extracted write-assist core (the rest schematic) and once on the schematic (`--schematic`). Each block's energy is its source's charge times the supply.

## Floor

What a write must swing at today's device sizes, each item charged once from VDD per write (C V^2). Capacitances come from the extracted core's wiring where it has them and from device sizes elsewhere: gates with their overlaps, junctions averaged over a swing from 0 to VDD, MIM capacitors with their perimeter, and coupling capacitors in full on each of their nets. The swing column is the largest swing of the item's nets in the extracted run's write window; an item whose nets move by less than half of VDD there is shown in parentheses and left out of the sum.

| item | block | capacitance (fF) | times per write | largest swing (V) | pJ |
|---|---|---|---|---|---|
| 16 half-bitlines to ground and back | precharge and keepers, data columns | 13.2 | 16 | 1.93 | 0.686 |
| one wordline | wordline drivers | 63.7 | 1 | 1.84 | 0.206 |
| 16 cells flipped, one node each | array and replica cells | 4.6 | 16 | not saved | 0.240 |
| PLATE with its boost capacitors | write-assist core | 433.0 | 1 | 1.84 | 1.403 |
| 17 Nd gates | write-assist core | 345.3 | 1 | 0.29 | (1.119) |
| one segment device gate and one bit switch gate in each of 17 slices | write-assist core | 437.1 | 1 | 1.97 | 1.416 |
| WEI across the slices | write-assist core | 255.9 | 1 | 1.84 | 0.829 |
| WS0 across the slices | write-assist core | 204.5 | 1 | 0.01 | (0.663) |
| one pair of segment select lines (SU/SUB or SL/SLB) | write-assist core | 312.1 | 1 | 1.89 | 1.011 |
| clock line CLKI | controller | 130.1 | 1 | not saved | 0.422 |
| local clock inverse of 21 flops | input flops | 3.2 | 21 | not saved | 0.220 |
| 16 data flops and their outputs, half of them changing | input flops | 518.1 | 0.5 | 1.83 | 0.839 |
| floor at this supply |  |  |  |  | 7.271 |

Left out because their nets do not swing in this run: 17 Nd gates, WS0 across the slices.

The floor is 7.27 pJ against the row's 7 pJ. It leaves no room: these items alone exceed the row by 0.27 pJ, so the row cannot be met at today's device sizes without removing some of them.

## Blocks and phases, write cycle

| edge | schematic (ns) | extracted (ns) |
|---|---|---|
| window start | 50.00 | 50.00 |
| WE rise | 50.78 | 50.79 |
| wordline rise | 51.13 | 51.13 |
| PLATE fall | 51.87 | 52.78 |
| WE fall | 53.03 | 54.16 |
| bitline restored | 53.45 | 54.72 |
| window end | 58.00 | 58.00 |

| block | clock to WE rise, sch. | clock to WE rise, ext. | WE rise to wordline rise, sch. | WE rise to wordline rise, ext. | wordline rise to PLATE fall, sch. | wordline rise to PLATE fall, ext. | boost, PLATE fall to WE fall, sch. | boost, PLATE fall to WE fall, ext. | WE fall to bitline restored, sch. | WE fall to bitline restored, ext. | after the restore, sch. | after the restore, ext. | total, sch. | total, ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| write-assist core | -0.034 | -0.103 | 1.648 | 2.444 | 0.449 | 1.963 | 0.211 | 0.425 | 1.673 | 3.096 | 1.410 | 2.118 | 5.356 | 9.943 |
| precharge and keepers, data columns | -0.069 | -0.073 | 0.088 | -0.007 | 0.278 | 0.644 | 0.017 | 0.010 | 0.620 | 1.395 | 0.075 | 0.121 | 1.010 | 2.090 |
| precharge of the replica columns, RBLW's isolation dummy | -0.012 | -0.012 | 0.008 | 0.001 | 0.076 | 0.176 | 0.115 | 0.142 | 0.101 | 0.166 | 0.035 | 0.127 | 0.323 | 0.601 |
| controller | 0.910 | 1.006 | 0.523 | 0.558 | 0.018 | 0.016 | 0.225 | 0.233 | 0.156 | 0.209 | 0.066 | 0.008 | 1.897 | 2.031 |
| array and replica cells | -0.000 | -0.000 | 0.002 | -0.003 | 0.303 | 0.403 | 0.077 | 0.096 | -0.000 | -0.000 | 0.000 | 0.000 | 0.381 | 0.497 |
| input flops | 0.339 | 0.530 | 0.002 | 0.008 | -0.002 | 0.001 | 0.001 | 0.020 | -0.002 | 0.390 | 0.409 | 0.004 | 0.747 | 0.953 |
| decoder | -0.000 | -0.000 | 0.011 | 0.010 | 0.001 | 0.001 | -0.006 | -0.006 | -0.000 | -0.000 | -0.000 | -0.000 | 0.005 | 0.005 |
| wordline drivers | 0.000 | -0.000 | 0.041 | 0.032 | 0.069 | 0.081 | 0.094 | 0.094 | 0.001 | 0.000 | 0.001 | 0.001 | 0.206 | 0.208 |
| replica wordline drivers | -0.002 | -0.003 | 0.079 | 0.074 | 0.011 | 0.014 | 0.043 | 0.042 | 0.004 | 0.003 | -0.000 | 0.000 | 0.133 | 0.130 |
| sense amplifiers | -0.003 | -0.003 | 0.042 | 0.016 | -0.007 | 0.024 | -0.000 | -0.002 | -0.026 | -0.028 | -0.005 | -0.006 | 0.001 | 0.001 |
| output latches | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| replica SAE | -0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| sum of the blocks | 1.129 | 1.343 | 2.444 | 3.133 | 1.196 | 3.322 | 0.775 | 1.055 | 2.526 | 5.232 | 1.990 | 2.373 | 10.060 | 16.459 |
| deck's e_write_pj |  |  |  |  |  |  |  |  |  |  |  |  | 10.043 | 16.453 |

Columns marked sch. are the schematic run and ext. the extracted core. The phases are integrated with trapezoids on the saved points, and the blocks must add up to the deck's own figure within 1%, or the script stops.

In the schematic run the written half-bitline is at 10% of VDD at 51.06 ns, 0.07 ns before its wordline rises. The other half-bitline of a written column falls as low as 1.15 V, below 90% of VDD on 16 columns, and its precharge pays for that as well.
In the extracted run the written half-bitline is at 10% of VDD at 51.24 ns, 0.11 ns after its wordline rises. The other half-bitline of a written column falls as low as 0.72 V, below 90% of VDD on 16 columns, and its precharge pays for that as well.

## Blocks and phases, read cycle

| edge | schematic (ns) | extracted (ns) |
|---|---|---|
| window start | 74.00 | 74.00 |
| wordline rise | 75.16 | 75.16 |
| SAE rise | 75.40 | 75.40 |
| SAE fall | 76.58 | 76.58 |
| window end | 81.70 | 81.70 |

| block | clock to wordline rise, sch. | clock to wordline rise, ext. | wordline rise to SAE rise, sch. | wordline rise to SAE rise, ext. | SAE high, sch. | SAE high, ext. | after SAE falls, sch. | after SAE falls, ext. | total, sch. | total, ext. |
|---|---|---|---|---|---|---|---|---|---|---|
| write-assist core | 0.010 | 0.010 | 0.003 | 0.009 | 0.008 | -0.004 | 0.047 | 0.052 | 0.069 | 0.068 |
| precharge and keepers, data columns | -0.093 | -0.091 | 0.060 | 0.061 | 0.578 | 0.643 | 0.038 | 0.075 | 0.582 | 0.687 |
| precharge of the replica columns, RBLW's isolation dummy | -0.010 | -0.010 | 0.002 | 0.002 | 0.051 | 0.051 | 0.000 | 0.000 | 0.043 | 0.043 |
| controller | 1.090 | 1.090 | -0.004 | -0.004 | 0.648 | 0.649 | 0.151 | 0.149 | 1.885 | 1.883 |
| array and replica cells | -0.004 | -0.004 | -0.008 | -0.009 | 0.011 | 0.012 | 0.001 | 0.000 | 0.000 | -0.000 |
| input flops | -0.023 | -0.023 | 0.001 | 0.001 | 0.003 | 0.003 | 0.195 | 0.196 | 0.177 | 0.177 |
| decoder | 0.006 | 0.006 | 0.001 | 0.001 | -0.006 | -0.006 | -0.000 | -0.000 | 0.000 | 0.000 |
| wordline drivers | 0.035 | 0.035 | 0.072 | 0.071 | 0.104 | 0.105 | 0.000 | 0.001 | 0.211 | 0.211 |
| replica wordline drivers | 0.087 | 0.087 | 0.023 | 0.023 | 0.047 | 0.047 | 0.000 | 0.000 | 0.156 | 0.157 |
| sense amplifiers | 0.228 | 0.225 | 0.159 | 0.157 | 0.374 | 0.381 | 1.015 | 1.009 | 1.776 | 1.772 |
| output latches | 0.001 | 0.001 | -0.020 | -0.021 | 1.059 | 1.061 | -0.002 | -0.008 | 1.039 | 1.033 |
| replica SAE | -0.008 | -0.008 | 0.609 | 0.610 | 0.644 | 0.644 | 0.021 | 0.022 | 1.266 | 1.267 |
| sum of the blocks | 1.318 | 1.317 | 0.897 | 0.900 | 3.522 | 3.585 | 1.466 | 1.496 | 7.203 | 7.299 |
| deck's e_read_pj |  |  |  |  |  |  |  |  | 7.219 | 7.299 |

Columns marked sch. are the schematic run and ext. the extracted core. The phases are integrated with trapezoids on the saved points, and the blocks must add up to the deck's own figure within 1%, or the script stops.

## Core nets

Every net of the extracted core that swings by more than 10% of VDD in the write window, with the core's own share of its capacitance (wiring from the extraction, gates, junctions and overlaps from device sizes) and its charge, C times its swing (highest less lowest voltage in the window). Nets that leave the core, such as the bitlines, carry only the core's part, and their charge is drawn by whichever block drives them.

| net | wiring (fF) | gates (fF) | junctions and overlaps (fF) | MIM (fF) | swing (V) | charge (fC) |
|---|---|---|---|---|---|---|
| xwa.plate | 86.3 | 55.3 | 13.5 | 277.9 | 1.84 | 798.3 |
| xwa.wei | 73.3 | 168.6 | 14.0 | 0.0 | 1.84 | 471.9 |
| xwa.slb | 82.7 | 80.7 | 19.5 | 0.0 | 1.85 | 338.3 |
| xwa.sl | 69.6 | 54.7 | 10.5 | 0.0 | 1.89 | 254.6 |
| we | 38.6 | 89.8 | 0.0 | 0.0 | 1.83 | 234.7 |
| xwa.web | 19.8 | 51.1 | 5.6 | 0.0 | 1.85 | 141.8 |
| xwa.xplate_cmdb | 23.6 | 40.4 | 11.3 | 0.0 | 1.83 | 137.8 |
| xwa.xplate_gnl | 10.9 | 37.8 | 6.4 | 0.0 | 1.86 | 102.7 |
| xwa.xplate_gp | 26.0 | 22.1 | 5.7 | 0.0 | 1.83 | 98.5 |
| xwa.xplate_gn | 17.3 | 18.9 | 10.7 | 0.0 | 1.98 | 92.9 |
| xwa.fireb | 12.1 | 21.0 | 2.5 | 0.0 | 1.87 | 66.3 |
| xwa.xplate_outl_s | 15.5 | 0.0 | 35.4 | 0.0 | 1.03 | 52.4 |
| rblw | 11.1 | 15.0 | 1.8 | 0.0 | 1.85 | 51.8 |
| xwa.rec | 10.3 | 13.9 | 1.8 | 0.0 | 1.93 | 50.0 |
| xwa.fire | 12.5 | 7.6 | 4.8 | 0.0 | 1.84 | 46.1 |
| xwa.xrelease_relb | 12.7 | 52.0 | 6.5 | 0.0 | 0.59 | 41.7 |
| xwa.ws1 | 9.1 | 9.4 | 3.6 | 0.0 | 1.87 | 41.4 |
| xwa.xfire_det | 9.0 | 3.8 | 6.8 | 0.0 | 1.87 | 36.6 |
| xwa.xslice15_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice8_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice7_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice2_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice10_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice5_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice13_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xreplica_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.9 |
| xwa.xslice0_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.89 | 35.8 |
| xwa.xslice3_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice11_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice4_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice12_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice9_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice6_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice14_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xslice1_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.87 | 35.5 |
| xwa.xrelease_rel | 13.3 | 14.6 | 6.5 | 0.0 | 0.96 | 33.0 |
| xwa.xselect_su_s | 9.6 | 0.0 | 18.1 | 0.0 | 1.07 | 29.6 |
| xwa.xcmd_pc5 | 8.4 | 6.0 | 1.2 | 0.0 | 1.90 | 29.4 |
| xwa.xslice0_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice7_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice8_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice5_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice13_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice2_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice10_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice1_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice9_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice6_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice14_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice4_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice12_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice3_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice11_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| xwa.xslice15_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.96 | 28.8 |
| xwa.xcmd_clear | 5.5 | 8.3 | 1.0 | 0.0 | 1.84 | 27.0 |
| wd11 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd3 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd12 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd4 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd6 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd14 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd9 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd1 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| xwa.xslice12_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.96 | 23.5 |
| xwa.xslice4_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.96 | 23.5 |
| xwa.xslice3_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice11_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice6_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice14_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice9_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice1_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.95 | 23.3 |
| xwa.xslice11_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice3_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice4_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice12_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice6_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice14_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice9_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.xslice1_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.03 | 23.0 |
| xwa.ndr | 30.6 | 41.8 | 3.6 | 0.0 | 0.29 | 21.9 |
| xwa.xreplica_gbt | 5.6 | 3.8 | 1.6 | 0.0 | 1.97 | 21.8 |
| xwa.xslice0_gbt | 5.6 | 3.8 | 1.6 | 0.0 | 1.95 | 21.6 |
| xwa.xslice7_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.95 | 21.6 |
| xwa.xslice15_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.95 | 21.6 |
| xwa.xslice5_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.94 | 21.6 |
| xwa.xslice13_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.94 | 21.6 |
| xwa.xslice2_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.94 | 21.6 |
| xwa.xslice10_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.94 | 21.6 |
| xwa.xslice8_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.94 | 21.5 |
| xwa.xplate_gn_s | 9.0 | 0.0 | 10.8 | 0.0 | 1.04 | 20.6 |
| xwa.xreplica_bt | 6.2 | 3.4 | 1.0 | 0.0 | 1.94 | 20.5 |
| xwa.xslice7_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.95 | 20.3 |
| xwa.xslice15_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.95 | 20.3 |
| xwa.xslice0_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice8_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice5_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice13_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice10_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice2_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice12_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice4_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice11_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice3_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice6_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice14_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice9_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice1_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xcmd_pc4 | 3.8 | 4.6 | 0.9 | 0.0 | 2.00 | 18.4 |
| xwa.xcmd_pc2 | 3.6 | 4.6 | 0.9 | 0.0 | 1.99 | 17.9 |
| xwa.xcmd_pc3 | 3.8 | 3.4 | 1.2 | 0.0 | 1.97 | 16.6 |
| xwa.xcmd_pc1 | 3.3 | 3.4 | 1.0 | 0.0 | 2.12 | 16.4 |
| xwa.xreclamp_doneb | 3.0 | 3.6 | 1.9 | 0.0 | 1.90 | 16.1 |
| xwa.xrelease_rel_b | 4.4 | 0.0 | 5.1 | 0.0 | 1.56 | 14.8 |
| xwa.xreclamp_cl2 | 3.1 | 3.6 | 1.0 | 0.0 | 1.88 | 14.4 |
| xwa.xrelease_rel_a | 8.7 | 0.0 | 7.2 | 0.0 | 0.90 | 14.2 |
| xwa.xplate_cmd | 4.4 | 1.8 | 1.0 | 0.0 | 1.89 | 13.4 |
| xwa.xslice8_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice5_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice13_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice10_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice2_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice7_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice15_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice11_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice3_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice12_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice4_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice9_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice6_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice14_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice1_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xslice0_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.98 | 11.6 |
| xwa.xreclamp_cl1 | 2.8 | 1.8 | 1.0 | 0.0 | 1.85 | 10.4 |
| xwa.xslice15_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice7_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice0_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice12_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice4_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice3_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice11_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice14_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice6_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice9_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice1_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.3 |
| xwa.xslice8_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice13_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice5_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice2_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xslice10_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.92 | 10.3 |
| xwa.xreplica_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.91 | 10.2 |
| xwa.xreplica_t | 2.9 | 0.0 | 4.7 | 0.0 | 1.28 | 9.7 |
| xwa.xfire_fire_s | 3.9 | 0.0 | 5.1 | 0.0 | 1.07 | 9.6 |
| xwa.xreplica_c | 3.1 | 0.0 | 4.7 | 0.0 | 1.16 | 9.0 |
| xwa.xslice0_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice8_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice7_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice10_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice2_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice5_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice13_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice15_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.17 | 8.9 |
| xwa.xslice6_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice1_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice9_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice14_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice4_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice12_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice11_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice3_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice8_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice13_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice5_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice2_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice10_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice7_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice15_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice0_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.08 | 8.1 |
| xwa.xslice4_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice12_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice1_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice6_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice9_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice14_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.07 | 8.1 |
| xwa.xslice3_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.06 | 8.1 |
| xwa.xslice11_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.06 | 8.1 |
| xwa.xcmd_ws1_p | 3.4 | 0.0 | 3.9 | 0.0 | 1.10 | 8.0 |
| wdone | 2.3 | 0.0 | 1.8 | 0.0 | 1.89 | 7.8 |
| xwa.xfire_dets | 3.9 | 0.0 | 4.1 | 0.0 | 0.87 | 6.9 |
| bll0 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll7 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll8 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll10 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll2 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll13 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll5 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| bll15 | 1.7 | 0.0 | 1.8 | 0.0 | 1.92 | 6.8 |
| blbl11 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl3 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl14 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl6 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl9 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl1 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl12 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| blbl4 | 1.7 | 0.0 | 1.8 | 0.0 | 1.93 | 6.7 |
| xwa.xplate_gnl_s | 1.6 | 0.0 | 2.9 | 0.0 | 1.38 | 6.2 |
| xwa.xselect_sl_s | 9.2 | 0.0 | 18.1 | 0.0 | 0.20 | 5.4 |
| xwa.xplate_gnd_s | 1.3 | 0.0 | 2.9 | 0.0 | 1.28 | 5.4 |
| xwa.xplate_gp_s | 1.2 | 0.0 | 2.4 | 0.0 | 1.25 | 4.6 |
| rblwb | 0.6 | 0.0 | 1.8 | 0.0 | 1.79 | 4.4 |
| bll4 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll12 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll9 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll1 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll14 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll6 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll11 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| bll3 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.2 |
| xwa.xslice14_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice6_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice1_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice9_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice4_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice12_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice11_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice3_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| blbl0 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl13 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl5 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl10 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl2 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl8 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl15 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| blbl7 | 1.7 | 0.0 | 1.8 | 0.0 | 1.18 | 4.1 |
| xwa.xslice0_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice8_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice7_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice5_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice10_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice13_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice2_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice15_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xreclamp_done_s | 1.0 | 0.0 | 1.2 | 0.0 | 1.42 | 3.2 |
| xwa.xreplica_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.06 | 3.1 |
| xwa.xfire_fireb_s | 1.0 | 0.0 | 0.8 | 0.0 | 1.14 | 2.0 |
| xwa.xplate_ck_s | 1.3 | 0.0 | 0.6 | 0.0 | 0.84 | 1.6 |
| xwa.xreplica_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.65 | 1.3 |
| xwa.xslice15_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.61 | 1.3 |
| xwa.xslice7_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.61 | 1.3 |
| xwa.xslice0_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice5_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice13_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice2_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice10_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice8_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.59 | 1.2 |
| xwa.xslice12_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice4_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice11_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice3_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.60 | 1.2 |
| xwa.xslice14_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.59 | 1.2 |
| xwa.xslice6_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.59 | 1.2 |
| xwa.xslice9_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.59 | 1.2 |
| xwa.xslice1_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.59 | 1.2 |
| xwa.xreplica_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 1.0 |
| xwa.xslice0_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.22 | 0.9 |
| xwa.xslice8_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice10_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice2_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice5_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice13_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice15_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice7_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.21 | 0.9 |
| xwa.xslice5_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice13_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice2_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice10_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice8_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice7_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice12_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice4_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice11_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice3_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice9_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice6_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice1_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice14_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice0_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.19 | 0.9 |
| xwa.xslice15_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice6_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice14_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice9_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice1_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice11_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice3_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice4_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice12_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.18 | 0.9 |
| xwa.xslice7_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice8_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice10_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice2_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice5_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice13_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice6_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice9_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice1_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice14_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice12_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice4_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice11_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice3_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice0_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.17 | 0.9 |
| xwa.xslice15_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.16 | 0.9 |
| xwa.xslice2_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice10_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice13_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice5_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice8_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice15_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice7_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xreplica_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice0_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.20 | 0.6 |
| xwa.xslice1_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice9_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice14_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice6_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice4_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice12_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice3_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |
| xwa.xslice11_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.19 | 0.6 |

Together 6573 fC, 11.83 pJ at VDD, against the 9.94 pJ that the core's own source delivered in the write window. The sum counts a coupling capacitor on both of its nets and a net charged from another block as well, so it is an upper bound.

## Slow stages

Core nets that stay between 0.25 VDD and 0.75 VDD for more than 0.3 ns at a time in the write window of the extracted run, with their longest stay and the core supply's charge over it. These drive both a PMOS and an NMOS gate, so the stage they feed can conduct from rail to rail while they dwell.

| net | enters (ns) | leaves (ns) | dwell (ns) | core charge over it (fC) |
|---|---|---|---|---|
| xwa.fireb | 54.77 | 55.21 | 0.45 | 441.5 |
| xwa.plate | 55.24 | 55.60 | 0.35 | 400.7 |
| xwa.xrelease_rel | 52.11 | 53.15 | 1.04 | 428.0 |


Slow nets that drive one kind of gate only (133 more slow nets, mostly series nodes of stacks and the bitlines, drive no gate in the core):

| net | gates | enters (ns) | leaves (ns) | dwell (ns) |
|---|---|---|---|---|
| xwa.xbias_st1 | NMOS only, harmless | 50.00 | 58.00 | 8.00 |
| xwa.xbias_stp | PMOS only | 50.00 | 58.00 | 8.00 |


## Budgets

A first proposal of a budget per block within the row's 7 pJ, set against each block's share of the floor and its figure on the extracted core. The last column is what each block must save to meet its budget; a negative figure is a block already within it.

| block | floor share (pJ) | budget (pJ) | extracted (pJ) | to save (pJ) |
|---|---|---|---|---|
| write-assist core | 4.659 | 3.800 | 9.943 | 6.143 |
| precharge and keepers, data columns | 0.686 | 0.900 | 2.090 | 1.190 |
| precharge of the replica columns, RBLW's isolation dummy | 0.000 | 0.100 | 0.601 | 0.501 |
| controller | 0.422 | 0.900 | 2.031 | 1.131 |
| array and replica cells | 0.240 | 0.300 | 0.497 | 0.197 |
| input flops | 1.059 | 0.600 | 0.953 | 0.353 |
| decoder | 0.000 | 0.010 | 0.005 | -0.005 |
| wordline drivers | 0.206 | 0.220 | 0.208 | -0.012 |
| replica wordline drivers | 0.000 | 0.100 | 0.130 | 0.030 |
| sense amplifiers | 0.000 | 0.010 | 0.001 | -0.009 |
| output latches | 0.000 | 0.010 | 0.000 | -0.010 |
| replica SAE | 0.000 | 0.010 | 0.000 | -0.010 |
| sum | 7.271 | 6.960 | 16.459 | 9.499 |

A floor share above the block's measured figure (input flops) means that the bench swings part of the item outside the write window, or less of it than the item assumes.

Budgets below their block's floor share, which the floor's own items must shrink (smaller gates, wiring or capacitors) or go to meet: write-assist core, input flops.
