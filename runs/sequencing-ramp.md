# sequencing-ramp: RANGE toggled across a VDD ramp, all words read back at tt

Extracted write-assist core (the rest schematic), bench sequencing at tt (27 C): 16 words written at 1.80 V with RANGE low, VDD ramped to 1.40 V in idle cycles, RANGE raised at 1.40 V and dropped before VDD returns to 1.80 V, then all 16 words read back; made by make sequencing-ramp.

| figure | values | lowest | highest |
|---|---|---|---|
| t_access_ns | 16 | 1.429 | 1.487 |
| split_mv | 16 | 299.8 | 337.6 |
| boost_mv | 256 | -16.08 | -13.36 |
| errors | 1 | 0 | 0 |
