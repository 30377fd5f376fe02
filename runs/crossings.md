# Benches at the crossings

Extracted write-assist core (the rest schematic), each block's shortest bench once without mismatch, from `make crossings` (signoff output in `crossings.log`). Crossings (a) and (b) are the locked ss_cold and ff_hot corners at 1.40 V in the low range. Crossing (c) sets the MIM capacitors to the corner opposite to the transistors, at 1.40 V in the low range and at 1.98 V in the nominal range. A bound is listed where a row of the configuration sets one at that supply. Benches without the RANGE parameter (rsnm, startup) run at the supply alone.

| bench | crossing | corner | VDD (V) | lowrange | figure | values | lowest | highest | bound | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_mv | 15 | -255.4 | -253.9 | >= -300 and <= -150 (core_boost_low) | yes |
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_replica_mv | 1 | -106 | -106 | no row |  |
| core | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | t_wdone_ns | 1 | 4.017 | 4.017 | no row |  |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_mv | 15 | -217.8 | -216.1 | >= -300 and <= -150 (core_boost_low) | yes |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_replica_mv | 1 | 0.42 | 0.42 | no row |  |
| core | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | t_wdone_ns | 1 | 2.362 | 2.362 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_mv | 15 | -208.6 | -207 | >= -300 and <= -150 (core_boost_low) | yes |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_replica_mv | 1 | -45.96 | -45.96 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | t_wdone_ns | 1 | 3.989 | 3.989 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_mv | 15 | -14.64 | -14.56 | >= -100 (boost_high) | yes |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_replica_mv | 1 | 0.06 | 0.06 | no row |  |
| core | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | t_wdone_ns | 1 | 2.308 | 2.308 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_mv | 15 | -265.2 | -263.6 | >= -300 and <= -150 (core_boost_low) | yes |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_replica_mv | 1 | -20.18 | -20.18 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | t_wdone_ns | 1 | 2.379 | 2.379 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_mv | 15 | -19.27 | -19.18 | >= -100 (boost_high) | yes |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_replica_mv | 1 | 0.2 | 0.2 | no row |  |
| core | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | t_wdone_ns | 1 | 1.834 | 1.834 | no row |  |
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
| startup | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | not used | t_settle_ns | 1 | 26.03 | 26.03 | <= 100 (bias_startup) | yes |
| startup | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | not used | wbias_mv | 1 | 198.1 | 198.1 | no row |  |
| startup | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | not used | t_settle_ns | 1 | 40.46 | 40.46 | <= 100 (bias_startup) | yes |
| startup | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | not used | wbias_mv | 1 | 424.2 | 424.2 | no row |  |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | not used | t_settle_ns | 1 | 26.03 | 26.03 | <= 100 (bias_startup) | yes |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | not used | wbias_mv | 1 | 198.1 | 198.1 | no row |  |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | not used | t_settle_ns | 1 | 31.75 | 31.75 | <= 100 (bias_startup) | yes |
| startup | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | not used | wbias_mv | 1 | 1980 | 1980 | no row |  |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | not used | t_settle_ns | 1 | 40.46 | 40.46 | <= 100 (bias_startup) | yes |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | not used | wbias_mv | 1 | 424.2 | 424.2 | no row |  |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | not used | t_settle_ns | 1 | 20.25 | 20.25 | <= 100 (bias_startup) | yes |
| startup | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | not used | wbias_mv | 1 | 1980 | 1980 | no row |  |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | t_access_ns | 6 | 3.254 | 3.283 | <= 9 (read_access_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | split_mv | 6 | 220.1 | 227.6 | >= 120 (sense_split_low) | yes |
| rw | a | ss_cold (ss, 0 C, res high, cap high) | 1.40 | 1 | boost_mv | 64 | -250.7 | -245.5 | >= -300 and <= -150 (boost_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | t_access_ns | 6 | 1.962 | 2.03 | <= 9 (read_access_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | split_mv | 6 | 231.3 | 250.4 | >= 120 (sense_split_low) | yes |
| rw | b | ff_hot (ff, 85 C, res low, cap low) | 1.40 | 1 | boost_mv | 64 | -222.4 | -206.9 | >= -300 and <= -150 (boost_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | t_access_ns | 6 | 3.252 | 3.276 | <= 9 (read_access_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | split_mv | 6 | 220.1 | 227.6 | >= 120 (sense_split_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.40 | 1 | boost_mv | 64 | -206.7 | -199.9 | >= -300 and <= -150 (boost_low) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | errors | 1 | 0 | 0 | <= 0 (func_nom) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | t_access_ns | 6 | 1.44 | 1.475 | no row |  |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | split_mv | 6 | 317 | 394.2 | >= 120 (sense_split_nom) | yes |
| rw | c | ss_caplow (ss, 0 C, res high, cap low) | 1.98 | 0 | boost_mv | 64 | -15 | -13.33 | >= -100 (boost_high) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | errors | 1 | 0 | 0 | <= 0 (func_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | t_access_ns | 6 | 1.962 | 2.034 | <= 9 (read_access_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | split_mv | 6 | 231.2 | 250.3 | >= 120 (sense_split_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.40 | 1 | boost_mv | 64 | -260.5 | -250.3 | >= -300 and <= -150 (boost_low) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | errors | 1 | 0 | 0 | <= 0 (func_nom) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | t_access_ns | 6 | 1.102 | 1.138 | no row |  |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | split_mv | 6 | 311.1 | 356.8 | >= 120 (sense_split_nom) | yes |
| rw | c | ff_caphigh (ff, 85 C, res low, cap high) | 1.98 | 0 | boost_mv | 64 | -18.96 | -17.76 | >= -100 (boost_high) | yes |
