# Precharge against the write drivers

The first `energy` run at tt and 1.8 V read 12.98 pJ for a 16-bit write. Splitting the supply by
block showed 3.4 pJ in the lower half's precharge devices. PCHB followed CYC alone, so precharge
came back on while WE, and the bitline switches and Nd behind it, were still on, and the two
fought for a few gate delays.

A first fix kept precharge off until WE and a delayed copy of it had fallen. The written bitline
then floated for a moment, and the falling PCHB kicked it about 0.1 V below ground through the
precharge devices' gate overlap (seen at 1.98 V in the core bench, close to the -100 mV limit of
boost_high).

PCHB is now the OR of CYC and WE. Precharge returns about one gate after WE falls, while the
bitline is still clamped, and the write drivers let go a few gates later. Energy at tt is now
9.0 pJ, and `rw` at tt and 1.98 V reads a boost of -35 to -43 mV with no kick.
