// tb_rx_cdr_latency: the CDR's latency from decision to phase code (design review R1), through
// rx_deser and rx_cdr as rx_logic wires them.
// Run: iverilog -g2012 -o build/tb_rx_cdr_latency.vvp tb/tb_rx_cdr_latency.sv rtl/rx_deser.sv
//      rtl/rx_cdr.sv && vvp -n build/tb_rx_cdr_latency.vvp   (a few CPU s)
//
// Stand-in demux: d_i changes on clk2g's falling edge and is taken on its rising edge, as the
// demux's retimed outputs are (one clk2g cycle after the slicers decide, datasheet "rx_demux").
// All decisions are level 0, so no symbol is decided at the level under test (3) and the CDR
// holds. Then, in one clk2g cycle, both phase-0 symbols are decided 3 with the error slicer
// above, the later one's neighbour before (phase 3, early) at 3 and after at 0: a vote of +3,
// which moves the phase register (rx_cdr's phase_q, whose whole steps are phase_o) by 0.76
// step. A reset before each vote clears the integral path and holds the phase. The bench
// measures, for each of the four clk2g cycles of a word, the time from the rising clk2g edge
// that takes those decisions to the change of the phase register, and adds the demux's
// cycle and the slicer's (the earlier decision of a cycle is taken one 250 ps phase period
// before the later one, up to 500 ps before the demux's edge). Check: the worst total is
// at most three words (6 ns, R1). Prints the figures; ends with "tb_rx_cdr_latency: PASS" or
// through $fatal.

`timescale 1ps / 1ps

module tb_rx_cdr_latency;

  localparam int Half2g = 250;
  localparam int WordPs = 2000;
  localparam int DemuxPs = 500;          // the demux's retiming: one clk2g cycle
  localparam int SlicerPs = 500;         // the earlier decision of a cycle waits a cycle
  localparam int LimitPs = 3 * WordPs;   // R1: three words, demux and deser counted

  logic clk2g = 1'b0;
  logic rst_n = 1'b1;     // dropped at 100 ps
  logic [25:0] d = '0;
  always #Half2g clk2g = ~clk2g;

  logic wclk, wrst_n;
  logic [63:0] sym, lvl;
  logic [95:0] therm;
  logic [7:0] err;
  logic [2:0] therm_prev;
  logic [1:0] lvl_prev;
  logic [5:0] bubble;
  logic [31:0] bubble_cnt;
  logic [7:0] phase;
  logic lock;
  logic signed [5:0] vote;

  rx_deser u_deser (
    .clk2g_i(clk2g), .rst_ni(rst_n), .d_i(d), .wclk_o(wclk), .wrst_no(wrst_n), .sym_o(sym),
    .lvl_o(lvl), .therm_o(therm), .err_o(err), .therm_prev_o(therm_prev),
    .lvl_prev_o(lvl_prev), .bubble_o(bubble), .clear_i(1'b0), .bubble_cnt_o(bubble_cnt)
  );

  rx_cdr u_cdr (
    .clk_i(wclk), .rst_ni(wrst_n), .en_i(1'b1), .acq_i(1'b1), .hold_int_i(1'b0), .kick_i(1'b0), .eoff_tgt_i(8'd0), .lvl_i(lvl),
    .lvl_prev_i(lvl_prev), .err_i(err), .tag_lvl_i(2'd3), .tag_at_lvl_i(1'b1),
    .ovr_en_i(1'b0), .ovr_phase_i(8'd0), .phase_o(phase), .eoff_o(), .lock_o(lock), .vote_o(vote)
  );

  // the vote's decisions, in one clk2g cycle (the k-th after the word clock's rise): symbols 0..7
  // of the cycle are phases 0..3 early,
  // then late; slicer i's bits are d[2i] (early) and d[2i+1] (late)
  function automatic logic [25:0] vote_cycle();
    logic [25:0] v;
    v = '0;
    for (int t = 0; t < 3; t++) begin
      v[2 * t] = 1'b1;             // phase 0, early: level 3
      v[2 * t + 1] = 1'b1;         // phase 0, late: level 3
      v[2 * (9 + t)] = 1'b1;       // phase 3, early: level 3, the late phase-0 symbol's
                                   // neighbour before
    end
    v[2 * 12] = 1'b1;              // error slicer above, early
    v[2 * 12 + 1] = 1'b1;          // and late
    return v;
  endfunction

  int failures = 0;
  int worst = 0;
  initial begin
    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    for (int k = 0; k < 4; k++) begin
      int t0, t1, total;
      logic [15:0] held;
      // a reset clears the integral path and holds the phase, so only this vote moves it
      @(negedge clk2g) rst_n = 1'b0;
      @(negedge clk2g) rst_n = 1'b1;
      repeat (8) @(posedge wclk);
      held = u_cdr.phase_q;
      // place the vote in clk2g cycle k of a word
      @(posedge wclk);
      repeat (k) @(posedge clk2g);
      @(negedge clk2g) d = 26'(vote_cycle());
      @(posedge clk2g);
      t0 = $time;
      @(negedge clk2g) d = '0;
      while ((u_cdr.phase_q == held) && ($time - t0 < 10 * WordPs)) @(posedge clk2g);
      t1 = $time;
      total = (t1 - t0) + DemuxPs + SlicerPs;
      $display("tb_rx_cdr_latency: decisions in clk2g cycle %0d of a word: phase register %h -> %h, %0d ps from the demux's edge, %0d ps from the earlier decision",
               k, held, u_cdr.phase_q, t1 - t0, total);
      if (u_cdr.phase_q == held) begin
        failures++;
        $display("tb_rx_cdr_latency: FAIL the phase did not move");
      end
      if (total > worst) worst = total;
    end
    $display("tb_rx_cdr_latency: worst %0d ps = %.2f words (limit %.0f)", worst,
             real'(worst) / WordPs, real'(LimitPs) / WordPs);
    if (worst > LimitPs) failures++;
    if (failures == 0) begin
      $display("tb_rx_cdr_latency: PASS");
      $finish;
    end else begin
      $fatal(1, "tb_rx_cdr_latency: FAIL %0d", failures);
    end
  end

endmodule
