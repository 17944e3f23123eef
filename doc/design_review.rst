Design review cases that held for the plan
==========================================

Cases from the second review of the plan (read from the plan and the specification, nothing
simulated by the review itself) that held once run against this design. Each names the run or row
that now covers it.

1. A stale valid on a second wake-up
------------------------------------

The host polls, lowers en, and the core powers down with valid still high from that poll. Much
later the host raises en. The sequencer only sees en one or two clk edges later, and until then
the plan kept valid high, so a host sampling valid at the edge where it raised en would take the
previous poll's result as new: every reading one poll old, and a thermal shutdown possibly missed.
The first system run cannot show it, since it starts with no earlier result.

Held: with valid driven straight from its register, the logic bench's second wake-up cases saw the
old valid (154 of 156 cases failed and 22,724 stale samples, with the planted patch
tests/faults/stale_valid.patch, in a `make logic` run on a patched copy).

Fix: the valid output is the stored valid AND NOT (en AND pd) (rtl/wts_result.sv), so it falls as
soon as en rises while the core is powered down, before the sequencer acts. The logic bench runs a
second wake-up after a completed poll, with en raised at eight points across the clk period, and a
monitor checks every case; the project's row ``stale_valid`` (logic.stale_valid_errors = 0) holds
it, and a planted fault (the patch above) checks that the row catches the bug.
