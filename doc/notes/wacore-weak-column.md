# Weak column and the plate's timing

A cell with 0.40 um pass gates and 0.84 um pull-ups flipped 0.5 ns after the wordline with or
without the assist, because the plate fell 0.86 ns after the bitline reached ground (tt, 1.40 V,
core bench). Shortening the fire path (a latch and a three-stage plate command) brought the plate
to 0.6 to 0.9 ns after the bitline, and the bench cell was weakened to 0.55 um pass gates and
1.15 um pull-ups, which does not write at all without the assist at tt, snfp_cold and ff_hot (a
patched copy with the boost capacitors' plates on VDD).

At ff_hot that cell's column first read -128 mV. Wider segment devices and bit switches (3 um)
lowered its bitline at the plate edge from 45 to 30 mV but left its boost where it was and made the
other columns shallower, so they were put back to 2 um. What helped was Nd's release coming well
ahead of the plate (two more stages in the plate command) and a larger Cboost: now -156 mV at
ff_hot and -288 mV at ss_cold, the two ends of the window.
