# rw counting errors in runs that worked

The first `rw` runs reported 16 errors at every supply point although every word read back
correctly. Two artefacts of the bench caused it. With `uic` the kit buffer on CLK starts with its
internal node at 0 V and its output briefly rises at t = 0, which the checker took as a clock
edge and so as a write of an all-zero word to address 0. The run also stopped 0.5 ns after a
twelfth clock edge, so a read that had not finished was judged.

The checker now takes only rising edges with at least 1 ns of low clock before them, and the
decks stop 0.3 ns before the next edge.
