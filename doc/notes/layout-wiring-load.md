# Wiring load of the drawn write-assist core

The drawn core (layout/wa_core.py) was two to four times slower per stage than its schematic. The
schematic was sized for about 18 fF on a line across the 17 slices and a few fF on a local net, but
the extraction gave 168 fF on wei, over 100 fF on su, sub, sl and slb, and 20 to 27 fF on the local
nets of the timing block and the plate driver. Each slice's boost node nb carried 19 fF of wiring,
which comes straight off the boost.

## Cause

Most of that load is in the channels, not in the long lines. Every block is one row of devices over
a channel of met2 tracks at the 0.42 um pitch, and every terminal drops to its track on met1 at the
0.4 um pitch. In a channel 14 to 17 tracks deep these drops run side by side for several um at
0.14 um spacing, and a net whose devices lie far apart in the row gets a track just as long. The
shared lines pay this 17 times, once in each slice, and the met3 lanes that join the slices ran
only 0.4 um apart.

## Changes

| Change | Effect |
| --- | --- |
| Drops at 0.14 um width between their via pads | about 15% off every local net |
| Device order chosen by weighted track and drop length, then improved one move at a time | shorter spans in the slice and the timing block, slice pitch 8.84 to 10.10 um |
| Lanes only for the slice pins that meet a shared net or a supply, 1.6 um pitch, 0.3 um wide | less coupling between the shared lines |

The order search makes `make layout` take about 30 s.

## Results

Wiring capacitance in fF, the sum of every extracted C on the net:

| Net | Before | After |
| --- | --- | --- |
| wei | 168 | 117 |
| slb | 112 | 76 |
| sl | 107 | 68 |
| su | 104 | 72 |
| sub | 103 | 115 |
| ws0 | 99 | 62 |
| ws1b | 63 | 61 |
| plate | 60 | 54 |
| RANGE | 59 | 48 |
| platel | 54 | 60 |
| WE | 40 | 42 |
| RBLW | 30 | 27 |
| xtiming_web | 27 | 24 |
| xplate_gn | 25 | 24 |
| xtiming_fireb | 22 | 24 |
| xtiming_relb | 22 | 13 |
| xtiming_rangeb | 20 | 8 |
| nb (each slice) | 19 | 19 |

This is not yet the target (under 8 fF on a local net and on nb, under 50 fF on a shared line). The
remaining steps are larger changes to the placement. The timing block must be folded into two or
three rows, each over its own channel, so that no track runs for tens of um. In the slice the 13
devices on nb (the bit switches, Nd and the boost-rail pull-downs) must sit together next to the
capacitor straps, with the gate-driver PMOS on the far side of them, because a device order found
by single moves keeps nb spread over the whole row. The plate driver should move next to the
timing block, so that ws1b and RANGE no longer cross the core.
