# Nominal-range boost out of order with VDD

The release of Nd slips behind the plate edge once the four-NFET stack's mirrored current takes
the reference current's place, and across one corner that happens within less than 0.2 V of VDD.
The boost is therefore full on one side of the knee and Nd's residual on the other, and the
own rows on its order (1.80 V no deeper than 1.62 V, 1.98 V at most 15 mV deeper than 1.80 V)
are missed wherever the knee sits outside 1.62 to 1.80 V. Runs of the `core_order` bench
(schematic):

| attempt | change | ff_hot 1.62 / 1.80 / 1.98 V | ss_cold 1.62 / 1.80 / 1.98 V |
|---|---|---|---|
| 1 | stack mirror 2 um (stack devices 0.42 um) | -17.8 / -19.9 / -21.2 mV | -206.5 / -19.3 / -21.5 mV |
| 2 | stack mirror 1.6 um, knee moved up | -17.8 / -19.9 / -21.1 mV | -202.8 / -208.2 / -21.3 mV |

On the hot side the residual itself grows with VDD by about 2 mV for each 0.18 V, because Nd
drains a kick that grows with the plate swing. Attempt 1 is kept: it misses only at ff_hot and
fnsp_hot, by 2.1 and 2.5 mV. A gentler release law (a bias whose knee rests on one threshold
device) or a nominal-range plate edge that slows as VDD rises would be the next attempts.

After 6 fF of Cboost moved to the low-range plate line (energy attempt 5) the same bench reads
-13.4, -15.3 and -16.4 mV at ff_hot and -13.1, -15.2 and -16.6 mV at fnsp_hot, so the misses are
1.8 and 2.1 mV.
