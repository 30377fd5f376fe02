# Whole-macro runs killed for memory

A 40-sample `wmargin` run with signoff's default of one run per core was stopped by the kernel's
out-of-memory killer, and an `energy` run started beside it died with exit code -9. Each
whole-macro ngspice run holds about 3.5 GB, because every instance of the kit's transistor
subcircuit carries its own copy of the binned models, so eight runs at once need about 28 GB on a
24 GB machine.

The Makefile now passes `-j` to `signoff` as the smaller of the core count and a quarter of the
memory in GiB (five on this machine).
