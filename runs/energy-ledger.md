# Write-energy ledger

Bench `energy` at tt, 1.80 V, on a copy of its deck and of `sram16x16` in which every block of the macro takes its supply through its own 0 V source, from `make energy-ledger` at revision ac5208e of branch h_ledger (signoff output in `energy-ledger.log`). It ran once with the extracted write-assist core (the rest schematic) and once on the schematic (`--schematic`). Each block's energy is its source's charge times the supply.

## Floor

What a write must swing at today's device sizes, each item charged once from VDD per write (C V^2). Capacitances come from the extracted core's wiring where it has them and from device sizes elsewhere: gates with their overlaps, junctions averaged over a swing from 0 to VDD, MIM capacitors with their perimeter, and coupling capacitors in full on each of their nets. The swing column is the largest swing of the item's nets in the extracted run's write window; an item whose nets move by less than half of VDD there is shown in parentheses and left out of the sum.

| item | block | capacitance (fF) | times per write | largest swing (V) | pJ |
|---|---|---|---|---|---|
| 16 half-bitlines to ground and back | precharge and keepers, data columns | 13.2 | 16 | 1.95 | 0.686 |
| one wordline | wordline drivers | 63.7 | 1 | 1.85 | 0.206 |
| 16 cells flipped, one node each | array and replica cells | 4.6 | 16 | not saved | 0.240 |
| PLATE with its boost capacitors | write-assist core | 432.5 | 1 | 1.84 | 1.401 |
| 17 Nd gates | write-assist core | 345.2 | 1 | 0.27 | (1.119) |
| one segment device gate and one bit switch gate in each of 17 slices | write-assist core | 437.1 | 1 | 1.98 | 1.416 |
| WEI across the slices | write-assist core | 256.2 | 1 | 1.83 | 0.830 |
| WS0 across the slices | write-assist core | 203.8 | 1 | 0.03 | (0.660) |
| one pair of segment select lines (SU/SUB or SL/SLB) | write-assist core | 311.1 | 1 | 1.85 | 1.008 |
| clock line CLKI | controller | 130.1 | 1 | not saved | 0.422 |
| local clock inverse of 21 flops | input flops | 3.2 | 21 | not saved | 0.220 |
| 16 data flops and their outputs, half of them changing | input flops | 518.1 | 0.5 | 1.83 | 0.839 |
| floor at this supply |  |  |  |  | 7.268 |

Left out because their nets do not swing in this run: 17 Nd gates, WS0 across the slices.

The floor is 7.27 pJ against the row's 7 pJ. It leaves no room: these items alone exceed the row by 0.27 pJ, so the row cannot be met at today's device sizes without removing some of them.

## Blocks and phases, write cycle

| edge | schematic (ns) | extracted (ns) |
|---|---|---|
| window start | 2.00 | 2.00 |
| WE rise | 2.83 | 2.87 |
| wordline rise | 3.13 | 3.13 |
| PLATE fall | 3.96 | 4.92 |
| WE fall | 5.12 | 6.33 |
| bitline restored | 5.57 | 6.95 |
| window end | 10.00 | 10.00 |

| block | clock to WE rise, sch. | clock to WE rise, ext. | WE rise to wordline rise, sch. | WE rise to wordline rise, ext. | wordline rise to PLATE fall, sch. | wordline rise to PLATE fall, ext. | boost, PLATE fall to WE fall, sch. | boost, PLATE fall to WE fall, ext. | WE fall to bitline restored, sch. | WE fall to bitline restored, ext. | after the restore, sch. | after the restore, ext. | total, sch. | total, ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| write-assist core | -0.044 | -0.091 | 1.558 | 1.075 | 0.515 | 3.266 | 0.197 | 0.465 | 1.538 | 2.894 | 1.538 | 2.345 | 5.303 | 9.955 |
| precharge and keepers, data columns | -0.086 | -0.093 | 0.079 | -0.010 | 0.352 | 1.040 | 0.017 | 0.015 | 0.603 | 1.493 | 0.088 | 0.114 | 1.052 | 2.560 |
| precharge of the replica columns, RBLW's isolation dummy | -0.011 | -0.011 | 0.006 | 0.001 | 0.088 | 0.182 | 0.117 | 0.143 | 0.101 | 0.174 | 0.038 | 0.118 | 0.338 | 0.607 |
| controller | 0.922 | 1.049 | 0.429 | 0.389 | 0.022 | 0.064 | 0.190 | 0.224 | 0.117 | 0.133 | 0.087 | 0.028 | 1.768 | 1.887 |
| array and replica cells | -0.000 | 0.000 | -0.003 | -0.003 | 0.323 | 0.791 | 0.079 | 0.097 | -0.001 | -0.000 | 0.000 | 0.000 | 0.399 | 0.885 |
| input flops | 0.343 | 0.544 | 0.008 | -0.004 | 0.000 | 0.011 | 0.003 | 0.077 | -0.004 | 0.138 | 0.217 | -0.000 | 0.566 | 0.766 |
| decoder | -0.000 | -0.000 | 0.010 | 0.010 | 0.001 | 0.001 | -0.006 | -0.006 | -0.000 | -0.000 | -0.000 | -0.000 | 0.005 | 0.005 |
| wordline drivers | -0.002 | -0.013 | 0.044 | 0.042 | 0.072 | 0.086 | 0.094 | 0.094 | 0.000 | 0.000 | 0.001 | 0.001 | 0.209 | 0.209 |
| replica wordline drivers | -0.003 | -0.004 | 0.074 | 0.057 | 0.014 | 0.032 | 0.042 | 0.042 | 0.003 | 0.003 | 0.000 | 0.000 | 0.131 | 0.130 |
| sense amplifiers | -0.001 | -0.002 | 0.043 | 0.001 | -0.003 | 0.038 | 0.002 | 0.002 | -0.028 | -0.028 | -0.004 | -0.004 | 0.008 | 0.007 |
| output latches | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| replica SAE | -0.000 | -0.000 | -0.000 | 0.000 | 0.000 | -0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| sum of the blocks | 1.116 | 1.379 | 2.248 | 1.558 | 1.384 | 5.511 | 0.734 | 1.154 | 2.330 | 4.808 | 1.966 | 2.602 | 9.778 | 17.012 |
| deck's e_write_pj |  |  |  |  |  |  |  |  |  |  |  |  | 9.780 | 17.003 |

Columns marked sch. are the schematic run and ext. the extracted core. The phases are integrated with trapezoids on the saved points, and the blocks must add up to the deck's own figure within 1%, or the script stops.

In the schematic run the written half-bitline is at 10% of VDD at 3.13 ns, as its wordline rises. The other half-bitline of a written column falls as low as 1.02 V, below 90% of VDD on 16 columns, and its precharge pays for that as well.
In the extracted run the written half-bitline is at 10% of VDD at 3.39 ns, 0.27 ns after its wordline rises. The other half-bitline of a written column falls as low as 0.17 V, below 90% of VDD on 16 columns, and its precharge pays for that as well.

## Blocks and phases, read cycle

| edge | schematic (ns) | extracted (ns) |
|---|---|---|
| window start | 26.00 | 26.00 |
| wordline rise | 27.12 | 27.12 |
| SAE rise | 27.37 | 27.37 |
| SAE fall | 28.52 | 28.52 |
| window end | 33.70 | 33.70 |

| block | clock to wordline rise, sch. | clock to wordline rise, ext. | wordline rise to SAE rise, sch. | wordline rise to SAE rise, ext. | SAE high, sch. | SAE high, ext. | after SAE falls, sch. | after SAE falls, ext. | total, sch. | total, ext. |
|---|---|---|---|---|---|---|---|---|---|---|
| write-assist core | 0.009 | 0.010 | 0.003 | 0.009 | 0.007 | -0.005 | 0.047 | 0.052 | 0.067 | 0.066 |
| precharge and keepers, data columns | -0.093 | -0.090 | 0.060 | 0.062 | 0.572 | 0.637 | 0.046 | 0.083 | 0.585 | 0.691 |
| precharge of the replica columns, RBLW's isolation dummy | -0.009 | -0.009 | 0.001 | 0.001 | 0.051 | 0.051 | 0.001 | 0.001 | 0.044 | 0.044 |
| controller | 1.087 | 1.086 | -0.005 | -0.006 | 0.637 | 0.638 | 0.148 | 0.147 | 1.866 | 1.866 |
| array and replica cells | -0.004 | -0.004 | -0.008 | -0.009 | 0.012 | 0.013 | 0.000 | 0.000 | -0.000 | -0.000 |
| input flops | -0.020 | -0.020 | -0.000 | -0.000 | 0.002 | 0.002 | 0.196 | 0.196 | 0.177 | 0.177 |
| decoder | 0.006 | 0.005 | 0.001 | 0.001 | -0.006 | -0.006 | -0.000 | -0.000 | 0.000 | 0.000 |
| wordline drivers | 0.032 | 0.032 | 0.074 | 0.073 | 0.102 | 0.103 | 0.001 | 0.001 | 0.209 | 0.209 |
| replica wordline drivers | 0.080 | 0.080 | 0.026 | 0.026 | 0.046 | 0.046 | 0.000 | 0.000 | 0.152 | 0.152 |
| sense amplifiers | 0.207 | 0.204 | 0.185 | 0.184 | 0.373 | 0.379 | 1.006 | 1.004 | 1.771 | 1.771 |
| output latches | 0.002 | 0.001 | -0.019 | -0.020 | 1.081 | 1.082 | -0.009 | -0.007 | 1.054 | 1.056 |
| replica SAE | -0.008 | -0.008 | 0.618 | 0.619 | 0.646 | 0.646 | 0.022 | 0.022 | 1.278 | 1.280 |
| sum of the blocks | 1.288 | 1.287 | 0.935 | 0.939 | 3.523 | 3.587 | 1.458 | 1.499 | 7.204 | 7.312 |
| deck's e_read_pj |  |  |  |  |  |  |  |  | 7.247 | 7.359 |

Columns marked sch. are the schematic run and ext. the extracted core. The phases are integrated with trapezoids on the saved points, and the blocks must add up to the deck's own figure within 1%, or the script stops.

## Core nets

Every net of the extracted core that swings by more than 10% of VDD in the write window, with the core's own share of its capacitance (wiring from the extraction, gates, junctions and overlaps from device sizes) and its charge, C times its swing (highest less lowest voltage in the window). Nets that leave the core, such as the bitlines, carry only the core's part, and their charge is drawn by whichever block drives them.

| net | wiring (fF) | gates (fF) | junctions and overlaps (fF) | MIM (fF) | swing (V) | charge (fC) |
|---|---|---|---|---|---|---|
| xwa.plate | 85.9 | 55.3 | 13.5 | 277.9 | 1.84 | 797.2 |
| xwa.wei | 73.6 | 168.6 | 14.0 | 0.0 | 1.83 | 468.3 |
| xwa.slb | 82.2 | 80.7 | 19.5 | 0.0 | 1.84 | 335.4 |
| xwa.sl | 69.0 | 54.7 | 10.5 | 0.0 | 1.85 | 248.6 |
| we | 38.0 | 88.2 | 0.0 | 0.0 | 1.83 | 230.7 |
| xwa.web | 19.7 | 49.8 | 5.6 | 0.0 | 1.83 | 137.8 |
| xwa.xplate_cmdb | 23.3 | 40.4 | 10.6 | 0.0 | 1.82 | 135.4 |
| xwa.xplate_gnl | 10.9 | 37.8 | 6.4 | 0.0 | 1.86 | 102.4 |
| xwa.xplate_gp | 26.1 | 22.1 | 5.7 | 0.0 | 1.82 | 97.7 |
| xwa.xplate_gn | 17.3 | 18.9 | 10.7 | 0.0 | 1.96 | 91.8 |
| xwa.fireb | 12.1 | 21.0 | 2.5 | 0.0 | 1.95 | 69.4 |
| xwa.xplate_outl_s | 15.5 | 0.0 | 35.4 | 0.0 | 1.04 | 52.9 |
| xwa.xrelease_relb | 12.7 | 52.0 | 6.5 | 0.0 | 0.73 | 52.1 |
| rblw | 10.4 | 15.0 | 1.8 | 0.0 | 1.84 | 50.0 |
| xwa.rec | 10.3 | 13.9 | 1.8 | 0.0 | 1.90 | 49.2 |
| xwa.fire | 10.8 | 5.2 | 4.1 | 0.0 | 1.86 | 37.3 |
| xwa.xfire_det | 9.0 | 3.8 | 6.8 | 0.0 | 1.84 | 36.1 |
| xwa.xreplica_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice15_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice7_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice8_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice5_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice13_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice10_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice2_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice0_btb | 10.2 | 5.2 | 3.6 | 0.0 | 1.86 | 35.3 |
| xwa.xslice12_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice4_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice6_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice14_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice9_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice1_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice3_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.xslice11_bcb | 10.2 | 5.2 | 3.6 | 0.0 | 1.85 | 35.0 |
| xwa.ws1 | 6.9 | 9.4 | 1.8 | 0.0 | 1.87 | 34.0 |
| xwa.xrelease_rel | 13.3 | 14.6 | 6.5 | 0.0 | 0.96 | 33.2 |
| xwa.xselect_su_s | 9.6 | 0.0 | 18.1 | 0.0 | 1.07 | 29.6 |
| xwa.xslice0_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice7_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice8_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice2_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice10_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice5_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice13_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice1_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice6_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice9_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice14_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice4_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice12_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice3_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice11_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.98 | 29.0 |
| xwa.xslice15_gsl | 6.1 | 7.0 | 1.6 | 0.0 | 1.97 | 28.9 |
| wd11 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd3 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd4 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd12 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd6 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd14 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd9 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| wd1 | 6.6 | 6.8 | 0.0 | 0.0 | 1.83 | 24.5 |
| xwa.xslice12_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.93 | 23.1 |
| xwa.xslice4_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.93 | 23.1 |
| xwa.xslice11_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice3_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice4_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice12_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice6_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice14_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice9_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice1_bc | 7.0 | 3.4 | 1.0 | 0.0 | 2.02 | 22.9 |
| xwa.xslice14_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice6_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice9_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice1_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice3_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice11_gbc | 6.5 | 3.8 | 1.6 | 0.0 | 1.92 | 22.9 |
| xwa.xslice0_gbt | 5.6 | 3.8 | 1.6 | 0.0 | 1.94 | 21.4 |
| xwa.xslice5_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice13_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice2_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice10_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice7_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice15_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xslice8_gbt | 5.7 | 3.8 | 1.6 | 0.0 | 1.93 | 21.4 |
| xwa.xreplica_gbt | 5.6 | 3.8 | 1.6 | 0.0 | 1.91 | 21.1 |
| xwa.ndr | 30.6 | 41.8 | 3.6 | 0.0 | 0.27 | 20.6 |
| xwa.xreplica_bt | 6.2 | 3.4 | 1.0 | 0.0 | 1.93 | 20.4 |
| xwa.xslice7_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice15_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice4_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice12_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice11_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice3_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice6_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice14_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice9_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice1_wdb | 4.8 | 5.0 | 1.0 | 0.0 | 1.89 | 20.2 |
| xwa.xslice0_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice8_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice5_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice13_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice10_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xslice2_bt | 6.0 | 3.4 | 1.0 | 0.0 | 1.94 | 20.2 |
| xwa.xplate_gn_s | 9.0 | 0.0 | 10.8 | 0.0 | 1.00 | 19.8 |
| xwa.xcmd_pc5 | 3.8 | 3.6 | 0.9 | 0.0 | 1.94 | 16.0 |
| xwa.xreclamp_doneb | 3.0 | 3.6 | 1.9 | 0.0 | 1.87 | 15.9 |
| xwa.xcmd_pc4 | 3.7 | 3.4 | 0.9 | 0.0 | 1.96 | 15.6 |
| xwa.xcmd_pc3 | 3.3 | 3.4 | 0.9 | 0.0 | 1.95 | 14.8 |
| xwa.xreclamp_cl2 | 3.1 | 3.6 | 1.0 | 0.0 | 1.88 | 14.4 |
| xwa.xrelease_rel_a | 8.7 | 0.0 | 7.2 | 0.0 | 0.90 | 14.3 |
| xwa.xcmd_pc2 | 2.9 | 3.4 | 0.9 | 0.0 | 1.97 | 14.0 |
| xwa.xcmd_pc1 | 2.7 | 3.4 | 0.9 | 0.0 | 1.97 | 13.6 |
| xwa.xrelease_rel_b | 4.4 | 0.0 | 5.1 | 0.0 | 1.42 | 13.4 |
| xwa.xplate_cmd | 4.4 | 1.8 | 1.0 | 0.0 | 1.86 | 13.2 |
| xwa.xslice15_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice7_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice8_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice10_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice2_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice13_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice5_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice14_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice6_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice9_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice12_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice4_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice1_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice11_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice3_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice0_gslx | 3.6 | 0.7 | 1.6 | 0.0 | 1.91 | 11.2 |
| xwa.xslice0_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice8_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice5_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice13_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice10_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice2_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.96 | 10.4 |
| xwa.xslice15_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.95 | 10.4 |
| xwa.xslice7_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.95 | 10.4 |
| xwa.xreplica_gbtx | 3.1 | 0.7 | 1.6 | 0.0 | 1.94 | 10.4 |
| xwa.xslice3_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice11_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice12_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice4_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice6_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice14_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice9_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xslice1_gbcx | 3.1 | 0.7 | 1.6 | 0.0 | 1.93 | 10.3 |
| xwa.xreclamp_cl1 | 2.9 | 1.8 | 1.0 | 0.0 | 1.83 | 10.3 |
| xwa.xfire_fire_s | 3.9 | 0.0 | 5.1 | 0.0 | 1.09 | 9.7 |
| xwa.xreplica_t | 2.9 | 0.0 | 4.7 | 0.0 | 1.20 | 9.1 |
| xwa.xslice0_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice8_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice7_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice10_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice2_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice5_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice13_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.18 | 8.9 |
| xwa.xslice15_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.17 | 8.9 |
| xwa.xslice1_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice6_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice9_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice14_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice4_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice12_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice11_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xslice3_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.17 | 8.8 |
| xwa.xreplica_c | 3.1 | 0.0 | 4.7 | 0.0 | 1.11 | 8.6 |
| xwa.xslice15_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice7_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice8_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice13_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice5_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice10_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice2_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice0_t | 2.8 | 0.0 | 4.7 | 0.0 | 1.13 | 8.5 |
| xwa.xslice1_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice6_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice14_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice9_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice11_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice3_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.12 | 8.4 |
| xwa.xslice4_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.11 | 8.4 |
| xwa.xslice12_c | 2.9 | 0.0 | 4.7 | 0.0 | 1.11 | 8.4 |
| wdone | 2.3 | 0.0 | 1.8 | 0.0 | 1.93 | 7.9 |
| bll0 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll8 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll7 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll10 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll2 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll13 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll5 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| bll15 | 1.7 | 0.0 | 1.8 | 0.0 | 1.94 | 6.9 |
| xwa.xfire_dets | 3.9 | 0.0 | 4.1 | 0.0 | 0.85 | 6.8 |
| blbl11 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl3 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl12 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl4 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl14 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl6 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl9 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| blbl1 | 1.7 | 0.0 | 1.8 | 0.0 | 1.95 | 6.8 |
| xwa.xplate_gnl_s | 1.6 | 0.0 | 2.9 | 0.0 | 1.45 | 6.5 |
| bll4 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll12 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll9 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll1 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll14 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll6 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll11 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| bll3 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.2 |
| blbl15 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl0 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl13 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl5 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl10 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl2 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl8 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| blbl7 | 1.7 | 0.0 | 1.8 | 0.0 | 1.76 | 6.1 |
| xwa.xplate_gnd_s | 1.3 | 0.0 | 2.9 | 0.0 | 1.33 | 5.6 |
| xwa.xplate_gp_s | 1.2 | 0.0 | 2.4 | 0.0 | 1.28 | 4.7 |
| rblwb | 0.6 | 0.0 | 1.8 | 0.0 | 1.82 | 4.4 |
| xwa.xslice14_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice6_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice1_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice9_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice12_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice4_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice11_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xslice3_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.39 | 4.1 |
| xwa.xreclamp_done_s | 1.0 | 0.0 | 1.2 | 0.0 | 1.48 | 3.4 |
| xwa.xslice0_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice8_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice10_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice5_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice13_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice2_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice7_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xslice15_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.11 | 3.3 |
| xwa.xreplica_bc_s | 0.5 | 0.0 | 2.4 | 0.0 | 1.05 | 3.1 |
| xwa.xplate_ck_s | 1.3 | 0.0 | 0.6 | 0.0 | 0.81 | 1.6 |
| xwa.xfire_fireb_s | 1.0 | 0.0 | 0.8 | 0.0 | 0.79 | 1.4 |
| xwa.xslice4_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.64 | 1.3 |
| xwa.xslice12_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.64 | 1.3 |
| xwa.xslice14_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice6_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice9_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice1_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice3_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice11_gbc_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.62 | 1.3 |
| xwa.xslice7_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice6_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice12_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice4_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice9_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice1_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice14_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice8_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice10_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice2_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice5_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice13_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice11_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice3_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice0_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xslice15_gsl_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.45 | 1.1 |
| xwa.xreplica_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.36 | 1.1 |
| xwa.xslice15_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice5_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice13_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice10_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice2_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice8_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice7_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice3_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice11_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice12_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice4_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice9_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice6_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice14_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice1_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.35 | 1.1 |
| xwa.xslice0_gsl_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.34 | 1.1 |
| xwa.xslice15_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.32 | 1.0 |
| xwa.xslice7_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.32 | 1.0 |
| xwa.xslice0_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.32 | 1.0 |
| xwa.xslice5_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.31 | 1.0 |
| xwa.xslice13_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.31 | 1.0 |
| xwa.xslice2_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.31 | 1.0 |
| xwa.xslice10_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.31 | 1.0 |
| xwa.xslice8_gbt_mx | 0.1 | 0.0 | 0.6 | 0.0 | 1.31 | 1.0 |
| xwa.xreplica_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.28 | 1.0 |
| xwa.xslice0_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice15_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice7_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice8_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice10_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice2_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice5_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice13_gbt_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.27 | 1.0 |
| xwa.xslice3_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice11_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice1_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice9_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice14_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice6_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.23 | 0.9 |
| xwa.xslice12_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.22 | 0.9 |
| xwa.xslice4_gbc_m | 0.1 | 0.0 | 0.6 | 0.0 | 1.22 | 0.9 |
| xwa.xslice10_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice2_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice13_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice5_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice8_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice7_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice15_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xreplica_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |
| xwa.xslice0_bt_s | 0.5 | 0.0 | 2.4 | 0.0 | 0.18 | 0.5 |

Together 6493 fC, 11.69 pJ at VDD, against the 9.96 pJ that the core's own source delivered in the write window. The sum counts a coupling capacitor on both of its nets and a net charged from another block as well, so it is an upper bound.

## Slow stages

Core nets that stay between 0.25 VDD and 0.75 VDD for more than 0.3 ns at a time in the write window of the extracted run, with their longest stay and the core supply's charge over it. These drive both a PMOS and an NMOS gate, so the stage they feed can conduct from rail to rail while they dwell.

| net | enters (ns) | leaves (ns) | dwell (ns) | core charge over it (fC) |
|---|---|---|---|---|
| xwa.fireb | 7.06 | 7.51 | 0.45 | 133.4 |
| xwa.plate | 8.65 | 9.00 | 0.36 | 392.8 |
| xwa.xplate_cmdb | 7.88 | 8.51 | 0.63 | 205.9 |
| xwa.xrelease_rel | 4.19 | 5.28 | 1.10 | 430.6 |


Slow nets that drive one kind of gate only (133 more slow nets, mostly series nodes of stacks and the bitlines, drive no gate in the core):

| net | gates | enters (ns) | leaves (ns) | dwell (ns) |
|---|---|---|---|---|
| xwa.xbias_st1 | NMOS only, harmless | 2.00 | 10.00 | 8.00 |
| xwa.xbias_stp | PMOS only | 2.00 | 10.00 | 8.00 |


## Budgets

A first proposal of a budget per block within the row's 7 pJ, set against each block's share of the floor and its figure on the extracted core. The last column is what each block must save to meet its budget; a negative figure is a block already within it.

| block | floor share (pJ) | budget (pJ) | extracted (pJ) | to save (pJ) |
|---|---|---|---|---|
| write-assist core | 4.655 | 3.800 | 9.955 | 6.155 |
| precharge and keepers, data columns | 0.686 | 0.900 | 2.560 | 1.660 |
| precharge of the replica columns, RBLW's isolation dummy | 0.000 | 0.100 | 0.607 | 0.507 |
| controller | 0.422 | 0.900 | 1.887 | 0.987 |
| array and replica cells | 0.240 | 0.300 | 0.885 | 0.585 |
| input flops | 1.059 | 0.600 | 0.766 | 0.166 |
| decoder | 0.000 | 0.010 | 0.005 | -0.005 |
| wordline drivers | 0.206 | 0.220 | 0.209 | -0.011 |
| replica wordline drivers | 0.000 | 0.100 | 0.130 | 0.030 |
| sense amplifiers | 0.000 | 0.010 | 0.007 | -0.003 |
| output latches | 0.000 | 0.010 | 0.000 | -0.010 |
| replica SAE | 0.000 | 0.010 | 0.000 | -0.010 |
| sum | 7.268 | 6.960 | 17.012 | 10.052 |

A floor share above the block's measured figure (input flops) means that the bench swings part of the item outside the write window, or less of it than the item assumes.

Budgets below their block's floor share, which the floor's own items must shrink (smaller gates, wiring or capacitors) or go to meet: write-assist core, input flops.
