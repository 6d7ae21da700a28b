// tb_model: the model bench's Verilator harness (architecture, "Benches, rows and figures").
//
// rx_lane_model and the logic in one harness: clk2g and d from the model, refclk (500 MHz,
// free-running) from here. The logic is model_logic_standin unless TB_MODEL_RX_LOGIC is
// defined (then rx_logic, same pins).
//
// With the stand-in, the codes come from a simple search here, on the model's noiseless eye
// (rx_lane_model's scan: the pooled eye through the slicer window, phase codes 0..63):
//   boost  the code whose smallest eye, at the centre of the span where it keeps half its
//          best, is largest relative to the top level's mean;
//   gain   the code whose top level's mean at that phase lies nearest 150 mV (architecture,
//          "Margin plan");
//   phase  that centre;
//   levels the four level means there: data thresholds at the midpoints, the error slicer
//          at the top level, m = round(|thr - offset| / LSB) with the model's fitted offset
//          and LSB at time zero.
// Then it counts +symbols (default 10^6) after 64 settling words: every clk2g rising edge
// carries 8 symbols (d[2i] the earlier cycle, d[2i+1] the later), decoded as the thermometer
// of each phase's three data slicers and compared with the transmitted symbol that the model
// names for each decision (alignment checked over +-2 symbols on the settling words).
//
// Prints `name = number`: errors, symbols, eye_height_mv and eye_width_ui (the model's
// noiseless pooled eye at the chosen codes: the smallest eye at the phase code, and the span
// of codes about it over which every eye stays open), symbols_per_cpu_s (symbols decided over
// the CPU seconds of the counting), the codes, and cpu_s.
//
// Build and run (from the project's root; a fit file from model/fit.py):
//   $ verilator --binary -j 1 --timing -O3 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
//     --top-module tb_model -Mdir build/model/obj tb/tb_model.sv model/rx_lane_model.sv \
//     tb/model_logic_standin.sv tb/model_cpu.c -o tb_model
//   $ build/model/obj/tb_model +fit=FIT +loss=7 +ppm=0 +symbols=1000000
// (the stand-in does not track a frequency offset: with it, +ppm=0; rx_logic's CDR does.)
`timescale 1ps / 1fs
module tb_model;
  import "DPI-C" function real model_cpu_seconds();

  localparam real RefHalfPs  = 1000.0;   // refclk 500 MHz (interfaces, "Clocks")
  localparam int  ScanSym    = 508;      // four PRBS7Q periods (review R9)
  localparam int  SettleWords = 64;
  localparam real TopLevel   = 0.150;    // outer level at the slicers (architecture, "Margin plan")

  logic        refclk, rst_n;
  logic        reg_we, reg_re;
  logic [7:0]  reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  logic [3:0]  b, g;
  logic        zero, en;
  logic [12:0] s;
  logic [90:0] m;
  logic [7:0]  phase, status;
  logic        clk2g, wclk;
  logic [25:0] d;

  rx_lane_model u_lane (
    .b_i(b), .g_i(g), .zero_i(zero), .en_i(en), .s_i(s), .m_i(m), .phase_i(phase),
    .clk2g_o(clk2g), .d_o(d)
  );

`ifdef TB_MODEL_RX_LOGIC
  rx_logic u_logic (
`else
  model_logic_standin u_logic (
`endif
    .clk2g_i(clk2g), .d_i(d), .refclk_i(refclk), .rst_ni(rst_n),
    .reg_we_i(reg_we), .reg_re_i(reg_re), .reg_addr_i(reg_addr), .reg_wdata_i(reg_wdata),
    .reg_rdata_o(reg_rdata),
    .b_o(b), .g_o(g), .zero_o(zero), .en_o(en), .s_o(s), .m_o(m), .phase_o(phase),
    .wclk_o(wclk), .status_o(status)
  );

  initial begin
    refclk = 1'b0;
    forever #(RefHalfPs) refclk = ~refclk;
  end

  task automatic reg_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge refclk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge refclk);
    reg_we = 1'b0;
  endtask

  // the centre of the span about the best code where the smallest eye keeps half its best
  function automatic int centre_code(output real open);
    int best, lo, hi, span;
    real pk;
    best = 0;
    pk = u_lane.scan_open[0];
    for (int c = 1; c < 64; c++) if (u_lane.scan_open[c] > pk) begin
      pk = u_lane.scan_open[c];
      best = c;
    end
    open = pk;
    if (pk <= 0.0) return best;
    lo = 0;
    while (lo < 63 && u_lane.scan_open[(best - lo - 1 + 64) % 64] >= 0.5 * pk) lo++;
    hi = 0;
    while (hi < 63 && u_lane.scan_open[(best + hi + 1) % 64] >= 0.5 * pk) hi++;
    span = lo + hi;
    return (best - lo + span / 2 + 64) % 64;
  endfunction

  function automatic logic [7:0] slicer_code(input real thr);
    int mm;
    mm = int'($floor(((thr - u_lane.off_now) < 0.0 ? -(thr - u_lane.off_now) : (thr - u_lane.off_now))
                     / u_lane.lsb_now + 0.5));
    if (mm > 127) $fatal(1, "tb_model: threshold %f V needs code %0d > 127", thr, mm);
    return {(thr - u_lane.off_now) < 0.0 ? 1'b1 : 1'b0, 7'(mm)};
  endfunction

  longint n_target, counted, errors, words, frames0;
  int     shift, bb, gg, cc;
  longint miss[5];
  bit     counting, settling, settled, done;
  real    cpu0, cpu1, cpu_start;

  initial begin
    real score, best_score, err, best_err, thr;
    /* verilator lint_off UNUSEDSIGNAL */
    real open;   // the best smallest eye of a scan (centre_code's output; the scan keeps it too)
    /* verilator lint_on UNUSEDSIGNAL */
    int c;
    cpu_start = model_cpu_seconds();
    if (!$value$plusargs("symbols=%d", n_target)) n_target = 1000000;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_re = 1'b0;
    reg_addr = 8'd0;
    reg_wdata = 32'd0;
    counting = 1'b0;
    settling = 1'b0;
    settled = 1'b0;
    done = 1'b0;
    repeat (4) @(posedge refclk);
    rst_n = 1'b1;
    wait (u_lane.ready);
`ifndef TB_MODEL_RX_LOGIC
    // boost: the largest smallest eye relative to the top level, at gain 8
    best_score = -1.0e9;
    bb = 0;
    cc = 0;
    for (int bt = 0; bt < 16; bt++) begin
      u_lane.scan(bt, 8, ScanSym);
      c = centre_code(open);
      score = u_lane.scan_open[c] / u_lane.scan_mean[3][c];
      $display("# boost %0d: smallest eye %.1f mV at phase %0d, top level %.1f mV", bt,
               1e3 * u_lane.scan_open[c], c, 1e3 * u_lane.scan_mean[3][c]);
      if (score > best_score) begin
        best_score = score;
        bb = bt;
        cc = c;
      end
    end
    // gain: the top level nearest 150 mV
    best_err = 1.0e9;
    gg = 8;
    for (int gt = 0; gt < 16; gt++) begin
      u_lane.scan(bb, gt, ScanSym);
      err = u_lane.scan_mean[3][cc] - TopLevel;
      if (err < 0.0) err = -err;
      if (err < best_err) begin
        best_err = err;
        gg = gt;
      end
    end
    u_lane.scan(bb, gg, ScanSym);
    cc = centre_code(open);
    reg_write(8'h00, {22'd0, 1'b1, 1'b0, 4'(gg), 4'(bb)});
    reg_write(8'h01, {24'd0, 8'(cc)});
    for (int k = 0; k < 4; k++) begin
      for (int r = 0; r < 3; r++) begin
        thr = 0.5 * (u_lane.scan_mean[r][cc] + u_lane.scan_mean[r + 1][cc]);
        reg_write(8'h10 + 8'(3 * k + r), {24'd0, slicer_code(thr)});
      end
    end
    reg_write(8'h10 + 8'd12, {24'd0, slicer_code(u_lane.scan_mean[3][cc])});
    reg_write(8'h02, 32'd1);
    $display("# codes: boost %0d, gain %0d, phase %0d; levels %.1f %.1f %.1f %.1f mV; eyes %.1f %.1f %.1f mV",
             bb, gg, cc, 1e3 * u_lane.scan_mean[0][cc], 1e3 * u_lane.scan_mean[1][cc],
             1e3 * u_lane.scan_mean[2][cc], 1e3 * u_lane.scan_mean[3][cc],
             1e3 * u_lane.scan_eye[0][cc], 1e3 * u_lane.scan_eye[1][cc], 1e3 * u_lane.scan_eye[2][cc]);
    $display("# pulse: %0d UI kept (%.2f%% of |p| left out), near taps %0d symbols",
             u_lane.np_used / 64, 100.0 * u_lane.tail_cut, u_lane.jn);
`else
    // rx_logic trains from reset: wait for its status (the model bench's training rows)
    wait (status != 8'd0);
`endif
    // settle, align, count
    @(posedge clk2g);
    words = 0;
    for (int i = 0; i < 5; i++) miss[i] = 0;
    settling = 1'b1;
    @(posedge settled);
    settling = 1'b0;
    shift = 0;
    for (int i = 1; i < 5; i++) if (miss[i] < miss[shift]) shift = i;
    shift -= 2;
    counted = 0;
    errors = 0;
    cpu0 = model_cpu_seconds();
    frames0 = u_lane.frames;
    counting = 1'b1;
    @(posedge done);
    counting = 1'b0;
    cpu1 = model_cpu_seconds();
    report();
    $finish;
  end

  // the thermometer of phase k's three data slicers in half `half` of the word: level 0..3
  function automatic logic [1:0] rx_level(input int half, input int k);
    return 2'(d[2 * (3 * k) + half]) + 2'(d[2 * (3 * k + 1) + half]) + 2'(d[2 * (3 * k + 2) + half]);
  endfunction

  // the transmitted level of the word's symbol 4 half + k, shifted by sh
  function automatic logic [1:0] tx_level(input int half, input int k, input int sh);
    longint idx;
    idx = u_lane.word_first + longint'(4 * half) + longint'(k) + longint'(sh);
    return u_lane.level_of(idx);
  endfunction

  // (bench counters, not logic: blocking assignments in this process are meant.)
  /* verilator lint_off BLKSEQ */
  always @(posedge clk2g) begin
    if (settling) begin
      for (int sh = -2; sh <= 2; sh++)
        for (int half = 0; half < 2; half++)
          for (int k = 0; k < 4; k++)
            if (rx_level(half, k) != tx_level(half, k, sh)) miss[sh + 2]++;
      words++;
      if (words >= longint'(SettleWords)) settled = 1'b1;
    end else if (counting) begin
      for (int half = 0; half < 2; half++)
        for (int k = 0; k < 4; k++)
          if (counted < n_target) begin
            if (rx_level(half, k) != tx_level(half, k, shift)) errors++;
            counted++;
          end
      if (counted >= n_target) done = 1'b1;
    end
  end
  /* verilator lint_on BLKSEQ */

  // the logic's read port, status and word clock are not used by this harness yet
  logic unused;
  assign unused = ^{reg_rdata, status, wclk};

  task automatic report();
    int lo, hi, cw;
    real hgt;
    cw = int'(phase) % 64;
    hgt = u_lane.scan_open[cw];
    lo = 0;
    hi = 0;
    if (hgt > 0.0) begin
      while (lo < 63 && u_lane.scan_open[(cw - lo - 1 + 64) % 64] > 0.0) lo++;
      while (hi < 63 && u_lane.scan_open[(cw + hi + 1) % 64] > 0.0) hi++;
    end
    $display("# alignment shift %0d symbols (misses over the settling words: %0d %0d %0d %0d %0d)",
             shift, miss[0], miss[1], miss[2], miss[3], miss[4]);
    $display("errors = %0d", errors);
    $display("symbols = %0d", counted);
    $display("eye_height_mv = %.3f", 1e3 * hgt);
    $display("eye_width_ui = %.4f", (hgt > 0.0) ? real'(lo + hi) / 64.0 : 0.0);
    $display("symbols_per_cpu_s = %.0f", real'(8 * (u_lane.frames - frames0)) / (cpu1 - cpu0));
    $display("boost_code = %0d", b);
    $display("gain_code = %0d", g);
    $display("phase_code = %0d", phase);
    $display("cpu_s = %.2f", cpu1 - cpu_start);
  endtask

endmodule
