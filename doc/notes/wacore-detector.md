# Replica detector too slow to fire the plate

With a detector whose PMOS pair was 0.42/1 um, the core testbench at tt, 1.40 V, RANGE high, fired the plate more than 1 ns after the boost-replica bitline had reached ground. The long PMOS pair gave only about 1.5 uA, so the detector output rose at 0.25 V/ns. The settling delay after it used 0.5 um inverters, which added another 1.5 ns at 1.40 V.

The detector is now a skewed NOR with a minimum-length 1 um PMOS pair against a 3 um NMOS on RBLW. It still trips near Vtn (about 0.7 V at tt) and its output now rises in about 0.2 ns. The settling delay is six minimum inverters. Long-channel delay stages are too slow in the low range to be useful here.
