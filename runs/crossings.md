# Benches at the crossings

Schematic, each block's shortest bench once without mismatch, from `make crossings` (signoff output in `crossings.log`). Crossings (a) and (b) are the locked ss_cold and ff_hot corners at 1.40 V in the low range. Crossing (c) sets the MIM capacitors to the corner opposite to the transistors, at 1.40 V in the low range and at 1.98 V in the nominal range. A bound is listed where a row of the configuration sets one at that supply. Benches without the RANGE parameter (rsnm, startup) run at the supply alone.

| bench | crossing | corner | VDD (V) | lowrange | figure | values | lowest | highest | bound | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_mv | 15 | -296.2 | -295.3 | >= -300 and <= -150 (core_boost_low) | yes |
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_replica_mv | 1 | -290.6 | -290.6 | no row |  |
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | t_wdone_ns | 1 | 3.789 | 3.789 | no row |  |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_mv | 15 | -236 | -231.6 | >= -300 and <= -150 (core_boost_low) | yes |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_replica_mv | 1 | -164.6 | -164.6 | no row |  |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | t_wdone_ns | 1 | 2.216 | 2.216 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_mv | 15 | -226.5 | -225.5 | >= -300 and <= -150 (core_boost_low) | yes |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_replica_mv | 1 | -192.9 | -192.9 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | t_wdone_ns | 1 | 3.789 | 3.789 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_mv | 15 | -14.26 | -13.46 | >= -100 (boost_high) | yes |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_replica_mv | 1 | 0.01 | 0.01 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | t_wdone_ns | 1 | 1.459 | 1.459 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_mv | 15 | -307.4 | -303.2 | >= -300 and <= -150 (core_boost_low) | no, 15 of 15 outside |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_replica_mv | 1 | -262.6 | -262.6 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | t_wdone_ns | 1 | 2.216 | 2.216 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_mv | 15 | -18.94 | -12.98 | >= -100 (boost_high) | yes |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_replica_mv | 1 | 0.16 | 0.16 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | t_wdone_ns | 1 | 1.147 | 1.147 | no row |  |
| rsnm | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | not used | rsnm_mv | 1 | 360.8 | 360.8 | >= 50 (rsnm_mean) | yes |
| rsnm | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | not used | rsnm_mv | 1 | 355.7 | 355.7 | >= 50 (rsnm_mean) | yes |
| rsnm | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | not used | rsnm_mv | 1 | 360.8 | 360.8 | >= 50 (rsnm_mean) | yes |
| rsnm | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | not used | rsnm_mv | 1 | 512.2 | 512.2 | no row |  |
| rsnm | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | not used | rsnm_mv | 1 | 355.7 | 355.7 | >= 50 (rsnm_mean) | yes |
| rsnm | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | not used | rsnm_mv | 1 | 453.3 | 453.3 | no row |  |
| saoffset | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | offset_mv | 1 | 0.3679 | 0.3679 | no row |  |
| saoffset | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| saoffset | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | offset_mv | 1 | 0.1574 | 0.1574 | no row |  |
| saoffset | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| saoffset | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | offset_mv | 1 | 0.3679 | 0.3679 | no row |  |
| saoffset | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| saoffset | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | offset_mv | 1 | 0.4134 | 0.4134 | no row |  |
| saoffset | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| saoffset | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | offset_mv | 1 | 0.1574 | 0.1574 | no row |  |
| saoffset | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| saoffset | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | offset_mv | 1 | -0.3955 | -0.3955 | no row |  |
| saoffset | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | offset_pinned | 1 | 0 | 0 | <= 0 (inside the search of saoffset) | yes |
| startup | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | not used | t_settle_ns | 1 | 26.12 | 26.12 | <= 100 (bias_startup) | yes |
| startup | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | not used | wbias_mv | 1 | 198.1 | 198.1 | no row |  |
| startup | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | not used | t_settle_ns | 1 | 40.09 | 40.09 | <= 100 (bias_startup) | yes |
| startup | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | not used | wbias_mv | 1 | 424.2 | 424.2 | no row |  |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | not used | t_settle_ns | 1 | 26.12 | 26.12 | <= 100 (bias_startup) | yes |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | not used | wbias_mv | 1 | 198.1 | 198.1 | no row |  |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | not used | t_settle_ns | 1 | 31.75 | 31.75 | <= 100 (bias_startup) | yes |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | not used | wbias_mv | 1 | 1980 | 1980 | no row |  |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | not used | t_settle_ns | 1 | 40.09 | 40.09 | <= 100 (bias_startup) | yes |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | not used | wbias_mv | 1 | 424.2 | 424.2 | no row |  |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | not used | t_settle_ns | 1 | 20.25 | 20.25 | <= 100 (bias_startup) | yes |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | not used | wbias_mv | 1 | 1980 | 1980 | no row |  |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | t_access_ns | 6 | 3.237 | 3.3 | <= 9 (read_access_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | split_mv | 6 | 216.9 | 232.2 | >= 120 (sense_split_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_mv | 64 | -295.7 | -280.4 | >= -300 and <= -150 (boost_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | t_access_ns | 6 | 1.96 | 2.033 | <= 9 (read_access_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | split_mv | 6 | 242.6 | 259.1 | >= 120 (sense_split_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_mv | 64 | -242.1 | -220.5 | >= -300 and <= -150 (boost_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | t_access_ns | 6 | 3.254 | 3.3 | <= 9 (read_access_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | split_mv | 6 | 216.9 | 233 | >= 120 (sense_split_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_mv | 64 | -228.6 | -211.9 | >= -300 and <= -150 (boost_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | errors | 1 | 0 | 0 | <= 0 (func_nom) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | t_access_ns | 6 | 1.437 | 1.475 | no row |  |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | split_mv | 6 | 351.6 | 395.3 | >= 120 (sense_split_nom) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_mv | 64 | -24.37 | -15.65 | >= -100 (boost_high) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | t_access_ns | 6 | 1.96 | 2.034 | <= 9 (read_access_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | split_mv | 6 | 242.7 | 259.1 | >= 120 (sense_split_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_mv | 64 | -313.5 | -297.1 | >= -300 and <= -150 (boost_low) | no, 48 of 64 outside |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | errors | 1 | 0 | 0 | <= 0 (func_nom) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | t_access_ns | 6 | 1.11 | 1.127 | no row |  |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | split_mv | 6 | 333.6 | 377.1 | >= 120 (sense_split_nom) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_mv | 64 | -35.05 | -14.98 | >= -100 (boost_high) | yes |
