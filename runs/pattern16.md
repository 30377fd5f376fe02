# pattern16: 16 distinct words at tt

Schematic, bench pattern16 at tt (1.8 V, 27 C, RANGE low), made by make pattern16.

| figure | values | lowest | highest |
|---|---|---|---|
| t_access_ns | 16 | 1.373 | 1.444 |
| split_mv | 16 | 1532 | 1573 |
| boost_mv | 256 | -113.3 | -58.33 |
| errors | 1 | 0 | 0 |
