// Timing constants package

package wts_timing_pkg;
  /* verilator lint_off UNUSEDPARAM */
`include "wts_timing.svh"
  /* verilator lint_on UNUSEDPARAM */
endpackage
