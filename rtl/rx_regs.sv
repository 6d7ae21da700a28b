// rx_regs: the register block on refclk, its crossings to and from wclk (architecture, "Logic").
// Port skeleton: the ports are fixed for the top's wiring; the body and the register map follow.
// Suffix _w: a wclk-domain signal. Pulses to wclk last one wclk cycle.
module rx_regs (
  // refclk domain
  input  logic         clk_i,            // refclk, 500 MHz, free-running
  input  logic         rst_ni,           // asynchronous, active low; released in step with refclk here
  input  logic         reg_we_i,
  input  logic         reg_re_i,
  input  logic [7:0]   reg_addr_i,       // byte address, registers on 4-byte steps
  input  logic [31:0]  reg_wdata_i,
  output logic [31:0]  reg_rdata_o,      // the register read, from the cycle after reg_re_i
  output logic         en_o,             // the lane's enable: 0 in idle
  output logic [7:0]   status_o,         // training status; 8'h00 in idle and until the lane
                                         // reports after leaving idle (case 3)
  // wclk domain
  input  logic         clk_w_i,          // wclk (stops in idle)
  input  logic         rst_w_ni,         // wclk-domain reset (rx_deser's wrst_no)
  output logic         idle_w_o,         // level: mode is idle (lands before en drops)
  output logic         wake_w_o,         // pulse: the lane has left idle (lands when wclk runs again)
  output logic         train_w_o,        // pulse: ordinary retraining, boost and gain kept
  output logic         full_w_o,         // pulse: full training, boost and gain searched
  output logic         clear_w_o,        // pulse: clear the counters and the lost flag
  output logic [1:0]   pattern_w_o,      // 0 PRBS7Q, 1 PRBS13Q, 2 stress
  output logic         gen_en_w_o,
  output logic         chk_en_w_o,
  output logic         ovr_b_en_w_o,     // override: boost code from ovr_b_w_o
  output logic [3:0]   ovr_b_w_o,
  output logic         ovr_g_en_w_o,     // override: gain code from ovr_g_w_o
  output logic [3:0]   ovr_g_w_o,
  output logic         ovr_sm_en_w_o,    // override: all thirteen slicer codes from ovr_s/ovr_m
  output logic [12:0]  ovr_s_w_o,
  output logic [90:0]  ovr_m_w_o,        // slicer i at [7i+6:7i]
  output logic         ovr_phase_en_w_o, // override: phase target (rx_cdr slews to it)
  output logic [7:0]   ovr_phase_w_o,
  input  logic [7:0]   status_w_i,       // rx_train's status
  input  logic [3:0]   b_w_i,            // the codes applied to the lane, for read-back
  input  logic [3:0]   g_w_i,
  input  logic         zero_w_i,
  input  logic [12:0]  s_w_i,
  input  logic [90:0]  m_w_i,
  input  logic [7:0]   phase_w_i,
  input  logic         locked_w_i,       // rx_prbs
  input  logic         lost_w_i,
  input  logic [47:0]  sym_cnt_w_i,
  input  logic [47:0]  err_cnt_w_i,
  input  logic [31:0]  bubble_cnt_w_i    // rx_deser
);
  assign reg_rdata_o      = '0;
  assign en_o             = 1'b1;
  assign status_o         = '0;
  assign idle_w_o         = 1'b0;
  assign wake_w_o         = 1'b0;
  assign train_w_o        = 1'b0;
  assign full_w_o         = 1'b0;
  assign clear_w_o        = 1'b0;
  assign pattern_w_o      = '0;
  assign gen_en_w_o       = 1'b0;
  assign chk_en_w_o       = 1'b1;
  assign ovr_b_en_w_o     = 1'b0;
  assign ovr_b_w_o        = '0;
  assign ovr_g_en_w_o     = 1'b0;
  assign ovr_g_w_o        = '0;
  assign ovr_sm_en_w_o    = 1'b0;
  assign ovr_s_w_o        = '0;
  assign ovr_m_w_o        = '0;
  assign ovr_phase_en_w_o = 1'b0;
  assign ovr_phase_w_o    = '0;
  logic unused;
  assign unused = ^{clk_i, rst_ni, reg_we_i, reg_re_i, reg_addr_i, reg_wdata_i, clk_w_i, rst_w_ni,
                    status_w_i, b_w_i, g_w_i, zero_w_i, s_w_i, m_w_i, phase_w_i, locked_w_i,
                    lost_w_i, sym_cnt_w_i, err_cnt_w_i, bubble_cnt_w_i};
endmodule
