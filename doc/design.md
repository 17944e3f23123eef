# westhermsense design

## Sensing core

## Converter

## Output stage and level shifters

## Logic

The control logic, wts_ctrl, is synthesisable SystemVerilog in `rtl/` and runs on VDDD from the
20 MHz chip clock. It sequences one conversion, counts the ring's rising edges inside a window of
the chip clock and holds the result for the host.

| port | dir | meaning |
|---|---|---|
| clk | in | chip clock, 20 MHz |
| rst_n | in | asynchronous reset, active low; leaves the core powered down |
| en | in | host level. Rising wakes the core and converts, held repeats, low powers down after the running conversion |
| vco | in | ring output at VDDD swing, 20 to 400 MHz, running only while vco_en is high |
| pd, th, vco_en | out | to the core: power-down, track (0) or hold (1), ring runs |
| result[11:0] | out | count of the last conversion, saturating at 4095 |
| valid | out | high from the first result after a power-down release until the next release |
| ovf, err | out | counter saturated; no stop acknowledge from the ring (stalled) |

### Sequence

Every interval is a number of clk cycles, set once in `rtl/wts_timing.svh`. The benches read the
same file through `westhermsense.timing`, which writes it as an ngspice include
(`.param name = value` for each constant and `.param tclk`). Edge 0 is the clk edge at which pd
falls.

| state | pd | th | vco_en | length | leaves to |
|---|---|---|---|---|---|
| PD | 1 | 0 | 0 | until en is seen high | WAKE |
| WAKE | 0 | 0 | 0 | WAKE_CYC = 8 | HOLD |
| TRACK (back-to-back) | 0 | 0 | 0 | RETRACK_CYC = 4, or until en is seen low | HOLD, or PD |
| HOLD | 0 | 1 | 1 | HOLDOFF_CYC = 20 | WIN |
| WIN (window open) | 0 | 1 | 1 | WINDOW_CYC = 70 (3.5 us) | STOP |
| STOP | 0 | 1 | 1 | until the stop acknowledge, at most STOP_TIMEOUT_CYC = 10 | END |
| END | 0 | 1 | 1 | LOAD_HOLD_CYC = 1 | TRACK if en is high, else PD |

The result, valid, ovf and err load on the edge that leaves STOP. With a running ring the
Verilator bench sees that edge 3 to 5 cycles after the close (5 only when a 20 MHz ring edge
meets a clk edge), so the first result comes at edge 103 at the latest. A host that drops en on
seeing valid is seen low by the sequencer two edges later, inside the re-track, so pd rises
about three edges after the load without another conversion. A conversion, once th has risen,
always runs to its load. pd, th and vco_en are flop outputs and change on clk rising edges only.

### Clock domains

| signal | from | to | how it crosses |
|---|---|---|---|
| en | host | clk | two-flop synchroniser |
| win | clk | vco | two-flop synchroniser inside the counter |
| gate (stop acknowledge) | vco | clk | two-flop synchroniser |
| cnt_run | clk | vco | asynchronous clear only, released while gate is 0 |
| count[11:0] | vco | clk | sampled only after the acknowledge (static), or flagged by err |

The counter is a toggle stage at the ring's frequency followed by an 11-bit synchronous counter
clocked by the toggle's falls, so the upper bits have two ring periods to settle their carry.
The window reaches the vco domain through a synchroniser, so opening and closing are delayed by
the same number of ring edges, and the count equals the ring's rising edges between the clk
edges that open and close the window within one. A ring that stops inside the window makes no
edges after the close to make up for the opening delay, so its count is two short, and the
timeout sets err. The counter stops toggling at 4095, and ovf is decoded from the loaded count.

valid is the stored valid gated by NOT (en AND pd). A host that raises en while the core is
powered down therefore sees valid fall at once, before the sequencer has synchronised en, and
can never take the previous poll's result as new.

Every flop resets to 0, and pd is stored inverted, so a zero-initialised model starts in the
reset state with pd high. The d_cosim wrapper (`rtl/wts_ctrl_cosim.sv`) has one input vector
and one output vector, because vlnggen reorders a module's ports. d_cosim maps the first node of
an A-device bracket to the most significant bit:

| vector | bracket order in the deck |
|---|---|
| din[3:0] | clk rst_n en vco |
| dout[17:0] | ~pd th vco_en valid ovf err r11 ... r0 |

pd leaves the wrapper inverted and the A-device inverts it back, because d_cosim starts every
output at 0 and reports a bit only after the first input event. The core is therefore powered
down from t = 0.

### Logic bench

`make logic` builds and runs the Verilator bench `tb/wts_ctrl_tb.sv`. It checks the sequence,
the count, the stop handshake and valid against a bench model of the ring, which starts a set
delay after vco_en rises and rests at 0 afterwards, and can also be dead (never starts), stuck
(stops high after some edges) or free-running. The reference count is the difference between the
bench's own running totals of ring edges at the clk edges that open and close the window, taken
from the timeline and not from the design, and the design must match it within one. Each check
belongs to a case, failing cases stay in and are counted, and the last lines are the figures,
ending with `failures = N` and `cases = N`. `make logic-lint` runs Verilator's lint,
`make logic-synth` a Yosys synthesis that fails on any latch, `make cosim` builds the d_cosim
library and `make cosim-smoke` runs `tb/cosim_smoke.sp` (a 200 MHz ideal ring, expected count
700 within one).

## Measurement code

The Python package `westhermsense/` reads the benches' waveforms and turns them into figures.
It is product code with its own tests in `tests/` (own inputs in `tests/cases/`).

| module | what it does |
|---|---|
| measure | reads ngspice raw files (binary or ASCII) and returns vectors by lower-cased name; finds rising edges by linear interpolation, with a small hysteresis so that noise near the threshold does not count twice; counts edges and gives the mean frequency in a window |
| conversion | finds each conversion's window from the rising edges of th (opens HOLDOFF_CYC cycles after th rises, stays open WINDOW_CYC cycles) and counts the ring's edges at half VDDD in it |
| trim | two-point trim F = mT + b from the counts at 0 and 100 degC; a swapped pair of points is an error |
| transfer | direction, resolution (smallest count step per degC, negative where the transfer turns back) and trimmed error of a seven-temperature transfer |
| worst | the worst case of labelled figures (largest magnitude), the same whatever the order of the inputs |
| timing | parses `rtl/wts_timing.svh` and writes it as an ngspice include |

A truncated raw file, a missing vector, a window that runs past the end of the waveform or a
bench that converted nothing raises an error, so a post exits non-zero rather than print a
figure. The trim reads a temperature from a count as T = (F - b) / m, with m = (F2 - F1) /
(T2 - T1) and b = F1 - m T1. The worst-case picker breaks ties of magnitude by the larger signed
value and then by the smallest label.


## Layout

## Benches

### Core benches (transfer, supply, spread, system, powerdown, startup)

### sense

### vcoblock
