# Bitcell leakage and the pull-up length

The leak testbench (one idle half-array of 128 cells in a checkerboard, bitlines held at VDD by their precharge devices) read 2.74 nA per bit at ff_hot and 1.62 V with the first cell, whose pull-up was 0.42/0.15 um. The specification's stretch limit is 1 nA per bit.

Nearly all of it was the off pull-up. In a single-device check at the same corner a minimum-length PFET leaks about 26 nA per um of width, against 1.5 nA/um at 0.18 um and 0.1 nA/um at 0.20 um. The 1.4 um pull-down at 0.15 um leaks only about 0.035 nA/um, and the pass gates at 0.25 um add almost nothing through the precharge supply.

The pull-up is now 0.42/0.20 um, and the same testbench reads 0.25 nA per bit at ff_hot and 1.62 V (0.013 nA at tt and 1.8 V). A longer pull-up is also weaker, which makes the write easier and costs little read margin: the mean read SNM of the 40-sample run at fnsp_hot and 1.40 V went from 320 to 310 mV.
