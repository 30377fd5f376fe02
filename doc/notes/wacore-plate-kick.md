# Plate kick lifting the boost node before the edge

When the plate driver's output devices switch, their gate-drain capacitance pushes the plate line up by 50 to 100 mV just before it falls. In `benches/core.sp` at tt, 1.40 V, RANGE high, Nd had already let go at that point, so the kick went through Cboost onto NBOOST (up to +90 mV), and the boost started from there. The cells' currents also lift a floating NBOOST.

The plate driver now drives its PMOS and NMOS gates separately so they never conduct together, and the plate command is held back by a chain of minimum inverters so that Nd is still on during the kick and lets go as the plate starts to fall. Both paths are plain inverter chains, so they track over process. The alignment is sensitive. Moving the plate by one inverter pair changed the boost at 1.40 V tt from -232 mV to -127 mV.
