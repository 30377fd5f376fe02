# March C- self-test controller

`rtl/bist_marchc.sv` sits between the user's logic and the macro's pins. While it is idle, the
user's CEN, WEN, A and D pass straight through to the macro. A rising edge on BIST_START makes it
take over the pins and run March C- over solid words (0x0000 and 0xFFFF), one operation per clock.
When it finishes, BIST_DONE rises together with BIST_PASS or BIST_FAIL, and the pins go back to the
user side. The macro's Q is wired to the user and to the controller alike.

| element | order | operations |
|---|---|---|
| 0 | up | w0 |
| 1 | up | r0, w1 |
| 2 | up | r1, w0 |
| 3 | down | r0, w1 |
| 4 | down | r1, w0 |
| 5 | up | r0 |

A run takes 160 operations and two more cycles, in which the last read is sampled and compared,
so BIST_DONE rises 162 cycles after the edge that samples BIST_START. The first address that reads
wrong is kept in BIST_FAIL_ADDR, and the run carries on to the end so that its length never depends
on the memory.

The controller drives CEN, WEN, A and D from its own registers, which the sequencer loads one
operation ahead of the macro. Only the choice between those registers and the user side is
combinational. The address comes from a counter that runs from 0 to 15 in every element, with a
registered flag for its last word, and the descending elements put its complement on A. A read of
word 5 goes through the controller as follows.

| rising edge | read of word 5 |
|---|---|
| n | the read is loaded into the macro-side registers |
| n + 1 | the macro takes the read, and Q is valid one access time later |
| n + 2 | Q is sampled |
| n + 3 | the sample is compared with the expected word, and word 5 is kept if nothing failed before |

The access time must stay below one clock period. We sample Q before comparing it because the
controller runs at the macro's shortest cycle, where at the slow corner Q arrives too late for the
16-bit compare and the capture of the failing address in the same cycle.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock of the controller and the macro |
| RST_N | in | asynchronous reset, active low; clears every register |
| BIST_START | in | a rising edge starts a run; holding it high starts only one |
| BIST_DONE | out | high from the end of a run until the next start |
| BIST_PASS, BIST_FAIL | out | result of the run, valid while BIST_DONE is high |
| BIST_FAIL_ADDR[3:0] | out | first failing address, 0 after a pass |
| USER_CEN, USER_WEN, USER_A[3:0], USER_D[15:0] | in | user side, passed to the macro while idle |
| CEN, WEN, A[3:0], D[15:0] | out | to the macro |
| Q[15:0] | in | from the macro |

## Testbenches

`make bist-bench` runs the controller with the real-number model in Verilator. The testbench plants
each fault by rewriting the model's `mem` at the falling clock edge, after the model's write and
before the next read. It checks the result, the first failing address and the run's length for
every case, and prints `failures = N` last.

| faults | cases |
|---|---|
| none, user-side access before and after a run | 3 |
| stuck-at 0 and 1, transition up and down | 6 |
| inversion coupling, aggressor above and below the victim, both directions | 4 |
| idempotent coupling between words, all four kinds | 9 |
| coupling between two bits of one word | 5 |

Two of the coupling faults inside one word are listed misses: an aggressor that forces its victim
to 1 on a rise, or to 0 on a fall, can never be seen with solid words, because every write already
gives the victim that value. They stay in the testbench and are printed but not counted. Data
backgrounds that find them are a later mode of the controller.

`make bist-reset` holds the controller in reset from time zero in Icarus, then runs idle user
traffic, a whole run and a few cycles after it. It counts every X or Z on an output bit in every
cycle and prints `unknown_outputs = N`.

The planted fault `tests/faults/march_element_order.patch` makes element 3 step up instead of down.
A clean memory still passes, but two of the idempotent coupling cases go undetected, so the bist
bench's row fails.
