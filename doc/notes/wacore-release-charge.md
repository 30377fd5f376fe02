# Starved release pulled below ground

The first starved release stage put its switches (fireb and rec) next to the supply and a 6/1 um
PMOS mirror next to `rel`. In the nominal range `rel` went to -0.55 V as soon as fireb fell and
never reached the next inverter's threshold, so Nd was never released (core bench, tt, 1.62 V,
schematic). The mirror's channel charge, about 20 fC, was drawn partly from `rel`, whose own
load is a few fF. With the switches moved to the output and the current sources to the supply
side, a 1.5/0.5 um mirror still could not reach the threshold before the clamp returned, and a
12/0.5 um one brought the charge-sharing jump back.

The fix is a short-channel mirror (2/0.15 um, ratio about 10 to its diode), small switches at the
output, and an inverter skewed low (PMOS 1.5 um, NMOS 3 um) as the defined load. The clamp chain
was lengthened from three to five long-channel stages, because at 1.98 V the clamp returned only
0.1 ns after the slow nominal-range plate edge and cut the floor-current release off.
