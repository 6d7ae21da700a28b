// rx_deser: the lane's 2 GHz decisions to the 500 MHz word (architecture, "Logic").
// Port skeleton: the ports are fixed for the top's wiring; the body follows.
module rx_deser (
  input  logic         clk2g_i,       // 2 GHz from the lane's demux; stops while en = 0
  input  logic         rst_ni,        // asynchronous, active low (refclk domain)
  input  logic [25:0]  d_i,           // bit 2i: slicer i's earlier cycle, 2i+1: its later
  output logic         wclk_o,        // clk2g / 4: the word clock
  output logic         wrst_no,       // rst_ni synchronised to wclk (assert async, release sync)
  output logic [63:0]  sym_o,         // 32 Gray-coded symbols, symbol 0 oldest in [1:0]
  output logic [63:0]  lvl_o,         // the same symbols as binary levels 0..3
  output logic [95:0]  therm_o,       // raw thermometer of symbol j at [3j+2:3j] = {high, mid, low}
  output logic [7:0]   err_o,         // error slicer on symbols 0, 4, ..., 28 (bit e: symbol 4e)
  output logic [2:0]   therm_prev_o,  // thermometer of the previous word's symbol 31
  output logic [1:0]   lvl_prev_o,    // level of the previous word's symbol 31
  output logic [5:0]   bubble_o,      // bubbles (non-thermometer codes) in this word, 0..32
  input  logic         clear_i,       // wclk pulse: clear the bubble count
  output logic [31:0]  bubble_cnt_o   // bubbles since reset or clear, saturating
);
  assign wclk_o       = 1'b0;
  assign wrst_no      = rst_ni;
  assign sym_o        = '0;
  assign lvl_o        = '0;
  assign therm_o      = '0;
  assign err_o        = '0;
  assign therm_prev_o = '0;
  assign lvl_prev_o   = '0;
  assign bubble_o     = '0;
  assign bubble_cnt_o = '0;
  logic unused;
  assign unused = ^{clk2g_i, d_i, clear_i};
endmodule
