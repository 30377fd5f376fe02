# Self-test controller: setup miss at the slow corner

## Symptom

The first controller through the stock flow had -0.42 ns of setup slack at the slow library
(ss, 100 C, 1.60 V) with the 3.688 ns cycle and the 5 % derate. About 30 endpoints failed: the
address and element registers (-0.42 ns), the macro-side D and WEN outputs (-0.12 to -0.37 ns),
the compare value and BIST_FAIL_ADDR. Hold and the fast corner passed.

## Cause

The next address and the next element were one chain: the end-of-element decode, the direction of
the following element, and an increment or decrement. The macro-side CEN, WEN, A and D were
decoded from the element and step registers with no flop in between, so they carried that logic
into the output budget as well. Once those were registered, the longest path moved to Q, through
the 16-bit compare, into the first-failing-address flops (-0.38 ns), because Q gets only 40 % of the
cycle from the macro.

## Fix

The sequencer now works one cycle ahead and drives CEN, WEN, A and D from flops. A single up
counter runs 0 to 15 in every element, with a registered flag for its last word, and the
descending elements put its complement on A. Q is sampled into a register at the edge after the
read and compared one cycle later, which makes a run 162 cycles instead of 161. The flow then gives
+0.151 ns of setup slack at the slow corner, and every other flow row still passes.

The shortest cycle recorded since then, on the extracted core, is 5.75 ns. At that period the
clean-clone CI run of 37f0c43 gives +0.766 ns of setup slack at the slow corner and +0.063 ns of
hold slack at the fast corner, where the macro-side outputs now hold for 0.3 ns.
