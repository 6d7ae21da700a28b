// tb_rx_logic_reset: the logic's reset test.
// Run: iverilog -g2012 -o build/tb_rx_logic_reset.vvp tb/tb_rx_logic_reset.sv rtl/*.sv &&
//      vvp -n build/tb_rx_logic_reset.vvp   (about 15 CPU s)
//
// rx_logic with refclk at 500 MHz, a stand-in clk2g at 2 GHz (free-running, as the lane gives
// it while en = 1) and random decisions on d_i from a named seed. rst_ni is low from time 0
// with no edge (a power-on reset), is released at 20 ns, then dropped again for 50 ns in the
// middle of the training (design review R3) and released. Checks:
//   - no X or Z on any output of rx_logic at any edge of refclk or clk2g from SettlePs after
//     the first release to the end, the second reset included. The phase code has no reset
//     (R3): it is loaded with its home code on the first word-clock edge after power-on, which
//     comes within 2.5 ns of the release (rx_deser's divider restarts), so SettlePs is 10 ns;
//   - reg_rdata_o known after reads of every register address;
//   - the override registers reach the lane's pins: boost, gain and slicers 0..3, and the
//     slicer codes return to the logic's own when the override ends;
//   - the phase code, slewed toward 90 through the override registers, does not move through
//     the second reset (reset holds it, R3);
//   - wclk runs after each release.
// Prints "tb_rx_logic_reset: PASS" or ends through $fatal with the failed checks.

`timescale 1ps / 1ps

module tb_rx_logic_reset;

  localparam int HalfRef = 1000;        // refclk 500 MHz
  localparam int Half2g = 250;          // clk2g 2 GHz
  localparam int FirstRelease = 20000;
  localparam int SettlePs = 10000;
  localparam int SecondReset = 2000000;
  localparam int SecondLength = 50000;
  localparam int EndPs = 4000000;

  logic refclk = 1'b0;
  logic clk2g = 1'b0;
  logic rst_n = 1'b0;     // low from time 0, with no edge: a power-on reset
  logic [25:0] d = '0;
  logic we = 1'b0, re = 1'b0;
  logic [7:0] addr = '0;
  logic [31:0] wdata = '0;
  logic [31:0] rdata;
  logic [3:0] b, g;
  logic zero, en, wclk;
  logic [12:0] s;
  logic [90:0] m;
  logic [7:0] phase, status, eoff;

  rx_logic dut (
    .clk2g_i(clk2g), .d_i(d), .refclk_i(refclk), .rst_ni(rst_n),
    .reg_we_i(we), .reg_re_i(re), .reg_addr_i(addr), .reg_wdata_i(wdata),
    .reg_rdata_o(rdata), .b_o(b), .g_o(g), .zero_o(zero), .en_o(en), .s_o(s), .m_o(m),
    .eoff_o(eoff), .phase_o(phase), .wclk_o(wclk), .status_o(status)
  );

  always #HalfRef refclk = ~refclk;
  initial begin
    #137;                               // clk2g unrelated to refclk
    forever #Half2g clk2g = ~clk2g;
  end

  int seed;
  int failures = 0;
  int x_seen = 0;
  bit checking = 1'b0;

  function automatic int seed_of(input string name);
    int h;
    h = 5381;
    for (int k = 0; k < name.len(); k++) h = h * 33 + int'(name[k]);
    return h;
  endfunction

  // decisions change on clk2g's falling edge, as the demux's retimed outputs do
  always @(negedge clk2g) d <= 26'($urandom(seed));

  // no X or Z on any output (an XOR over the outputs is X when any bit is X or Z)
  task automatic check_known(input string where);
    if ((^{rdata, b, g, zero, en, s, m, phase, wclk, status}) === 1'bx) begin
      x_seen++;
      if (x_seen <= 5)
        $display("tb_rx_logic_reset: FAIL X or Z at %0t ps (%s): rdata %h b %b g %b zero %b en %b s %b m %h phase %b wclk %b status %b",
                 $time, where, rdata, b, g, zero, en, s, m, phase, wclk, status);
    end
  endtask

  always @(posedge refclk) if (checking) check_known("refclk");
  always @(negedge refclk) if (checking) check_known("refclk fall");
  always @(posedge clk2g) if (checking) check_known("clk2g");

  task automatic write_reg(input logic [7:0] a, input logic [31:0] v);
    @(negedge refclk);
    addr = a;
    wdata = v;
    we = 1'b1;
    @(negedge refclk);
    we = 1'b0;
  endtask

  int wclk_edges = 0;
  always @(posedge wclk) wclk_edges++;

  initial begin
    logic [7:0] held;
    int edges;
    seed = seed_of("logic-reset-decisions");
    #FirstRelease;
    @(negedge refclk) rst_n = 1'b1;
    #SettlePs;
    checking = 1'b1;
    // read every register address once
    for (int a = 0; a < 256; a += 4) begin
      @(negedge refclk);
      addr = 8'(a);
      re = 1'b1;
      @(negedge refclk);
      re = 1'b0;
      @(negedge refclk);
      if ((^rdata) === 1'bx) begin
        failures++;
        $display("tb_rx_logic_reset: FAIL read of 0x%02h gave %h", a, rdata);
      end
    end
    // the overrides reach the lane: boost and gain (OVR_BG 0x18), slicers 0..3 (OVR_SM0 0x20),
    // enabled through OVR_EN (0x14) bits 0, 1, 2
    write_reg(8'h18, 32'h0000_0503);
    write_reg(8'h20, 32'h8305_0201);
    write_reg(8'h14, 32'h0000_0007);
    repeat (40) @(negedge refclk);
    if ((b !== 4'd3) || (g !== 4'd5) || (s[3:0] !== 4'b1000) ||
        (m[27:0] !== {7'd3, 7'd5, 7'd2, 7'd1})) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL overrides: b %0d g %0d s %b m %h", b, g, s[3:0], m[27:0]);
    end
    write_reg(8'h14, 32'h0000_0000);
    repeat (40) @(negedge refclk);
    if ((s[3:0] === 4'b1000) && (m[27:0] === {7'd3, 7'd5, 7'd2, 7'd1})) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL the slicer override did not let go");
    end
    // move the phase code off its home through the override (OVR_PHASE 0x1C, OVR_EN 0x14
    // bit 3), so that the second reset has a code to hold
    write_reg(8'h1C, 32'h0000_005A);
    write_reg(8'h14, 32'h0000_0008);
    edges = wclk_edges;
    #(SecondReset - $time);
    write_reg(8'h14, 32'h0000_0000);
    repeat (20) @(negedge refclk);
    // the CDR may have moved it since, if training reached its loops on the random data
    if (phase === 8'h00) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL the override did not move the phase code");
    end
    if (wclk_edges == edges) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL wclk does not run after the first release");
    end
    held = phase;
    @(negedge refclk) rst_n = 1'b0;
    repeat (SecondLength / (2 * HalfRef)) begin
      @(negedge refclk);
      if (phase !== held) begin
        failures++;
        $display("tb_rx_logic_reset: FAIL the phase code moved in reset: %0d to %0d", held, phase);
      end
    end
    rst_n = 1'b1;
    repeat (200) @(negedge refclk);
    // the sequencer restarts in its bias wait, with the CDR held
    if (phase !== held) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL the phase code moved after reset: %0d to %0d", held, phase);
    end
    $display("tb_rx_logic_reset: phase code %0d before the second reset, %0d after; status %02h",
             held, phase, status);
    edges = wclk_edges;
    #(EndPs - $time);
    if (wclk_edges == edges) begin
      failures++;
      $display("tb_rx_logic_reset: FAIL wclk does not run after the second release");
    end
    failures += x_seen;
    $display("tb_rx_logic_reset: %0d edges with X or Z on an output; status at the end %02h",
             x_seen, status);
    if (failures == 0) begin
      $display("tb_rx_logic_reset: PASS");
      $finish;
    end else begin
      $fatal(1, "tb_rx_logic_reset: FAIL %0d", failures);
    end
  end

endmodule
