# Setup and hold of the macro's inputs

Schematic input flops (inreg) and controller (ctrl) with their clock buffer, bench `setuphold`, from `make setup-hold` (signoff output in `setup-hold.log`). One data edge on all 22 inputs at once is sent -300 to +700 ps from the clock edge in 25 ps steps, in both directions; times are taken at the pins. Setup holds when every flop of the group takes the new value no more than 10 % later than with the earliest edge, hold when it keeps the old value within 10 % of VDD. A negative setup time means that the data may come after the clock edge. RANGE plays no part in these flops, so each supply is run with RANGE low.

| corner | VDD (V) | setup A (ps) | hold A (ps) | setup D (ps) | hold D (ps) | setup WEN (ps) | hold WEN (ps) | setup CEN (ps) | hold CEN (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.4 | 93 | 282 | 93 | 282 | 93 | 282 | 68 | 282 |
| ss_cold | 1.62 | 32 | 189 | 32 | 189 | 32 | 189 | 7 | 164 |
| ss_cold | 1.8 | 19 | 141 | 19 | 141 | 19 | 141 | -6 | 141 |
| tt | 1.4 | 28 | 237 | 28 | 237 | 28 | 237 | 3 | 213 |
| tt | 1.62 | -3 | 166 | -3 | 166 | -3 | 166 | -3 | 141 |
| tt | 1.8 | 4 | 143 | 4 | 143 | 4 | 143 | -21 | 118 |
