# Write energy above the limit

The specification allows 7 pJ for a 16-bit write at tt, 1.8 V. The `energy` bench reads 9.0 pJ
(schematic). Attempts so far:

1. Precharge came back on while the write drivers were still on. Holding it off until WE falls
   took the figure from 12.98 to 9.0 pJ (`ctrl-precharge-overlap.md`).

The supply was then split by block in a copy of the tt energy deck (a 0 V source in each block's
supply, charge over the write cycle):

| block | pJ |
|---|---|
| wa_core (plate 1.52, boost timing 1.52, 16 slices 1.35, replica slice 0.05) | 4.44 |
| ctrl (clock buffer, PCHB, WE, WLEN, delay chains) | 1.64 |
| precharge of the written half | 1.03 |
| input flops | 0.77 |
| array | 0.37 |
| wordline drivers and the replica wordline | 0.36 |
| precharge of the two replica columns | 0.34 |
| rest | 0.05 |

The plate alone costs its 17 capacitors (about 330 fF) charged to VDD once per write, about
1.05 pJ, and in the nominal range most of that charge is then drained by Nd to attenuate the
boost. Candidates for the next attempts: precharge and PCHB only in the accessed half (about
0.3 pJ), lighter select, WS0 and write-enable lines in the boost timing, no read-replica
discharge in write cycles, and a plate swing that shrinks in the nominal range instead of a
full swing that Nd throws away.
