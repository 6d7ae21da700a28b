// rx_prbs: PRBS7Q, PRBS13Q and the stress pattern, generator and checker (architecture, "Logic").
// Port skeleton: the ports are fixed for the top's wiring; the body follows.
module rx_prbs #(
  parameter int unsigned CountW = 48           // counter width (a bench narrows it to test saturation)
) (
  input  logic              clk_i,             // wclk
  input  logic              rst_ni,            // wclk-domain reset (rx_deser's wrst_no)
  input  logic [1:0]        pattern_i,         // 0 PRBS7Q, 1 PRBS13Q, 2 stress, 3 reserved (PRBS7Q)
  input  logic              gen_en_i,          // generator runs (restarts at its seed when it rises)
  input  logic              chk_en_i,          // checker runs (seeks lock when it rises)
  input  logic              clear_i,           // pulse: counters and the lost flag to zero
  input  logic [63:0]       rx_sym_i,          // received word, Gray-coded, symbol 0 oldest in [1:0]
  output logic [63:0]       gen_sym_o,         // generated word, the same format
  output logic              locked_o,          // checker locked
  output logic              lost_o,            // lock was lost since reset or clear (sticky)
  output logic [5:0]        word_err_o,        // symbol errors in the last checked word
  output logic [CountW-1:0] sym_cnt_o,         // symbols checked while locked, saturating
  output logic [CountW-1:0] err_cnt_o          // symbol errors among them, saturating
);
  assign gen_sym_o  = '0;
  assign locked_o   = 1'b0;
  assign lost_o     = 1'b0;
  assign word_err_o = '0;
  assign sym_cnt_o  = '0;
  assign err_cnt_o  = '0;
  logic unused;
  assign unused = ^{clk_i, rst_ni, pattern_i, gen_en_i, chk_en_i, clear_i, rx_sym_i};
endmodule
