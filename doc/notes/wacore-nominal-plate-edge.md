# Slow plate edge loses the boost

To grade the nominal range, the plate's pull-down was first left to one small device, which made
the plate fall over more than 1 ns. The accessed cells' pass gates then carried the kick away as
it arrived (boost -5 to -67 mV at 1.62 to 1.98 V, rising with VDD, core bench, schematic). The
nominal-range edge is now set by a 1.5 um pull-up on the output stage's gate, about 0.3 ns, and
the grading comes from Nd's release slipping behind it.
