// model_logic_standin: a stand-in for rx_logic on the model bench, with rx_logic's pins
// (interfaces, "rx_logic"). It holds codes that the harness writes through the register port
// and applies them to the lane; it trains nothing and tracks nothing. Its register map is its
// own (rx_regs defines rx_logic's):
//   0x00  [3:0] boost, [7:4] gain, [8] zero, [9] en
//   0x01  [7:0] phase code
//   0x02  [7:0] status (the harness writes 1 when its codes are set)
//   0x10 + i, i = 0..12: slicer i, [6:0] magnitude m, [7] sign s
// wclk_o is clk2g divided by 4, as rx_deser makes it.
module model_logic_standin (
  input  logic        clk2g_i,
  input  logic [25:0] d_i,
  input  logic        refclk_i,
  input  logic        rst_ni,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  output logic [3:0]  b_o,
  output logic [3:0]  g_o,
  output logic        zero_o,
  output logic        en_o,
  output logic [12:0] s_o,
  output logic [90:0] m_o,
  output logic [7:0]  eoff_o,       // the error slicer at phase 0's instant
  output logic [7:0]  phase_o,
  output logic        wclk_o,
  output logic [7:0]  status_o
);
  localparam logic [7:0] AddrLane   = 8'h00;
  localparam logic [7:0] AddrPhase  = 8'h01;
  localparam logic [7:0] AddrStatus = 8'h02;
  localparam logic [7:0] AddrSlicer = 8'h10;   // 13 registers from here
  localparam int unsigned NSlicers  = 13;

  logic [9:0]  lane_q;
  logic [7:0]  phase_q, status_q;
  logic [7:0]  slicer_q [NSlicers];
  logic [1:0]  div_q;

  always_ff @(posedge refclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lane_q   <= 10'd0;
      phase_q  <= 8'd0;
      status_q <= 8'd0;
      for (int i = 0; i < NSlicers; i++) slicer_q[i] <= 8'd0;
    end else if (reg_we_i) begin
      if (reg_addr_i == AddrLane) lane_q <= reg_wdata_i[9:0];
      else if (reg_addr_i == AddrPhase) phase_q <= reg_wdata_i[7:0];
      else if (reg_addr_i == AddrStatus) status_q <= reg_wdata_i[7:0];
      else if (reg_addr_i >= AddrSlicer && reg_addr_i < AddrSlicer + 8'(NSlicers))
        slicer_q[4'(reg_addr_i - AddrSlicer)] <= reg_wdata_i[7:0];
    end
  end

  always_comb begin
    reg_rdata_o = 32'd0;
    if (reg_re_i) begin
      if (reg_addr_i == AddrLane) reg_rdata_o = {22'd0, lane_q};
      else if (reg_addr_i == AddrPhase) reg_rdata_o = {24'd0, phase_q};
      else if (reg_addr_i == AddrStatus) reg_rdata_o = {24'd0, status_q};
      else if (reg_addr_i >= AddrSlicer && reg_addr_i < AddrSlicer + 8'(NSlicers))
        reg_rdata_o = {24'd0, slicer_q[4'(reg_addr_i - AddrSlicer)]};
    end
  end

  always_comb begin
    b_o    = lane_q[3:0];
    g_o    = lane_q[7:4];
    zero_o = lane_q[8];
    en_o   = lane_q[9];
    for (int i = 0; i < NSlicers; i++) begin
      s_o[i]          = slicer_q[i][7];
      m_o[7 * i +: 7] = slicer_q[i][6:0];
    end
    phase_o  = phase_q;
    eoff_o   = 8'd0;
    status_o = status_q;
  end

  // wclk = clk2g / 4
  always_ff @(posedge clk2g_i or negedge rst_ni) begin
    if (!rst_ni) div_q <= 2'd0;
    else div_q <= div_q + 2'd1;
  end
  assign wclk_o = div_q[1];

  logic unused;
  assign unused = ^{d_i, reg_wdata_i[31:10]};
endmodule
