// westhermsense: the timing constants of wts_timing.svh as a package, so each module imports
// them instead of including the file in its own body. wts_timing.svh stays the one source.
// CLK_PERIOD_PS documents the benches' clock; the RTL itself does not use it.
package wts_timing_pkg;
  /* verilator lint_off UNUSEDPARAM */
`include "wts_timing.svh"
  /* verilator lint_on UNUSEDPARAM */
endpackage
