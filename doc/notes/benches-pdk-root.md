# Standard cells through PDK_ROOT

The benches feed their inputs through the kit's `sky130_fd_sc_hd__buf_2`, so every deck that
does includes the kit's standard-cell netlist. The decks name it as

```
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
```

with the variable left unexpanded. ngspice 45 expands environment variables in `.include`
paths itself and stops with "Cannot read environmental variable" when one is unset, and
signoff resolves the same form, checks that the file exists and then drops the line in favour
of its own copy of the cells. A fixed path fails in signoff on any machine where it does not
exist.

`benches/gen_decks.py` stops with a message when PDK_ROOT is unset or does not hold the cells,
and still writes the variable, not its value, into the decks.
