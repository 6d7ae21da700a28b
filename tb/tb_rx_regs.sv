// Unit bench of rx_regs (Icarus: iverilog -g2012).
//
// refclk runs at 2000 ps, wclk at 2100 ps (so the two drift through every phase) and stops as
// the lane's clk2g does: a few ns after en falls, and again some 60 ns after en rises (the bias).
// A stand-in for rx_train sets the status: 8'hA5 when trained before idle; on wake_w_o it shows
// 8'h11 (reacquiring) within one wclk cycle and 8'hA6 (trained again) 30 wclk cycles later. A
// wake while idle_w_o is still high fails (rx_train holds in idle and would miss it).
// Stand-ins for rx_prbs and rx_deser hold counts, which clear_w_o zeroes.
// Checks:
//   1. every register's reset value, and the wclk outputs' reset values;
//   2. configuration writes (pattern, enables, overrides), back to back in consecutive cycles,
//      land in wclk whole; read-back of every RW register;
//   3. each CTRL bit gives exactly one pulse, also when written twice in a row;
//   4. code read-back and the counters: SYM_LO holds SYM_HI, ERR_LO and ERR_HI; once busy
//      clears after CLEAR, the counts read 0;
//   5. idle (case 3, R3): status_o clears in the write's cycle; idle_w_o lands before en
//      falls; with wclk stopped, a pattern write and a TRAIN wait; PAM4 raises en at once; once
//      wclk runs the wake, the pattern and exactly one TRAIN land; status_o never shows the
//      stale 8'hA5 and ends on 8'hA6; a second idle with wclk already stopped drops en on the
//      time-out; idle and back twice while wclk is stopped gives a wake for each exit, the
//      second after the first has echoed;
//   6. a reset in the middle restores the reset values;
//   7. no X or Z on any output after reset, at every refclk edge and every running wclk edge.
// Prints PASS or FAIL with the count of mismatches; exits through $fatal on a failure.
// X and Z are found by the xor of all output bits (=== 1'bx): Icarus 13's $isunknown reads a
// concatenation that holds two 1-bit nets as unknown.
`timescale 1ps / 1ps
module tb_rx_regs;
  localparam int unsigned HalfRef = 1000;
  localparam int unsigned HalfW   = 1050;
  localparam logic [7:0] AId = 8'h00, AMode = 8'h04, ACtrl = 8'h08, AStatus = 8'h0C,
                         APattern = 8'h10, AOvrEn = 8'h14, AOvrBg = 8'h18, AOvrPhase = 8'h1C,
                         AOvrSm0 = 8'h20, ACodeBg = 8'h30, ACodeSm0 = 8'h34, ASymLo = 8'h44,
                         ASymHi = 8'h48, AErrLo = 8'h4C, AErrHi = 8'h50, ABubbles = 8'h54;
  localparam int unsigned StBusy = 13, StIdle = 8, StDrain = 9, StWaking = 10, StEn = 16;

  logic clk = 1'b0, wclk = 1'b0, wrun = 1'b1;
  logic rst_n = 1'b1;
  logic we = 1'b0, re = 1'b0;
  logic [7:0] addr = '0;
  logic [31:0] wdata = '0, rdata;
  logic en;
  logic [7:0] status;
  logic [1:0] wrst_q = 2'b11;   // so that the first reset is an edge
  logic rst_w_n;
  logic idle_w, wake_w, train_w, full_w, clear_w, gen_en_w, chk_en_w;
  logic [1:0] pattern_w;
  logic ovr_b_en, ovr_g_en, ovr_sm_en, ovr_phase_en;
  logic [3:0] ovr_b, ovr_g;
  logic [12:0] ovr_s;
  logic [90:0] ovr_m;
  logic [7:0] ovr_phase;
  // wclk-domain stand-ins
  logic [7:0] status_w = 8'h00;
  logic [3:0] b_w = 4'd0, g_w = 4'd0;
  logic zero_w = 1'b0;
  logic [12:0] s_w = '0;
  logic [90:0] m_w = '0;
  logic [7:0] phase_w = '0;
  logic locked_w = 1'b0, lost_w = 1'b0;
  logic [47:0] syms_w = '0, errs_w = '0;
  logic [31:0] bubbles_w = '0;

  rx_regs dut (
    .clk_i(clk), .rst_ni(rst_n), .reg_we_i(we), .reg_re_i(re), .reg_addr_i(addr),
    .reg_wdata_i(wdata), .reg_rdata_o(rdata), .en_o(en), .status_o(status),
    .clk_w_i(wclk), .rst_w_ni(rst_w_n), .idle_w_o(idle_w), .wake_w_o(wake_w),
    .train_w_o(train_w), .full_w_o(full_w), .clear_w_o(clear_w), .pattern_w_o(pattern_w),
    .gen_en_w_o(gen_en_w), .chk_en_w_o(chk_en_w), .ovr_b_en_w_o(ovr_b_en), .ovr_b_w_o(ovr_b),
    .ovr_g_en_w_o(ovr_g_en), .ovr_g_w_o(ovr_g), .ovr_sm_en_w_o(ovr_sm_en), .ovr_s_w_o(ovr_s),
    .ovr_m_w_o(ovr_m), .ovr_phase_en_w_o(ovr_phase_en), .ovr_phase_w_o(ovr_phase),
    .status_w_i(status_w), .b_w_i(b_w), .g_w_i(g_w), .zero_w_i(zero_w), .s_w_i(s_w),
    .m_w_i(m_w), .phase_w_i(phase_w), .locked_w_i(locked_w), .lost_w_i(lost_w),
    .sym_cnt_w_i(syms_w), .err_cnt_w_i(errs_w), .bubble_cnt_w_i(bubbles_w)
  );

  always #HalfRef clk = ~clk;
  always begin
    #HalfW;
    if (wrun) wclk = ~wclk;
  end
  // wclk-domain reset: asserted at once, released through two flip-flops (as rx_deser does)
  always @(posedge wclk or negedge rst_n) begin
    if (!rst_n) wrst_q <= 2'b00;
    else        wrst_q <= {wrst_q[0], 1'b1};
  end
  assign rst_w_n = wrst_q[1];

  int unsigned fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      $display("FAIL %s (t = %0t)", what, $time);
      fails++;
    end
  endtask

  // ---- X checks ------------------------------------------------------------------------------
  logic xcheck = 1'b0;
  always @(negedge clk) begin
    if (xcheck) check((^{rdata, en, status}) !== 1'bx, "X or Z on a refclk output");
  end
  always @(negedge wclk) begin
    if (xcheck && rst_w_n) begin
      check((^{idle_w, wake_w, train_w, full_w, clear_w, pattern_w, gen_en_w, chk_en_w,
                         ovr_b_en, ovr_b, ovr_g_en, ovr_g, ovr_sm_en, ovr_s, ovr_m, ovr_phase_en,
                         ovr_phase}) !== 1'bx, "X or Z on a wclk output");
    end
  end

  // ---- wclk-domain stand-ins: pulse counts, trainer, counters ------------------------------
  int unsigned n_wake = 0, n_train = 0, n_full = 0, n_clear = 0;
  int          trained_in = -1;
  always @(posedge wclk) begin
    if (rst_w_n) begin
      if (wake_w) begin
        check(!idle_w, "wake_w_o while idle_w_o is still high (a trainer holding on idle misses it)");
        n_wake++;
        status_w   <= 8'h11;
        trained_in = 30;
      end else if (trained_in > 0) begin
        trained_in = trained_in - 1;
      end else if (trained_in == 0) begin
        status_w   <= 8'hA6;
        trained_in = -1;
      end
      if (train_w) n_train++;
      if (full_w)  n_full++;
      if (clear_w) begin
        n_clear++;
        syms_w    <= '0;
        errs_w    <= '0;
        bubbles_w <= '0;
      end
    end
  end

  // status_o must never show the stale trained value once idle has been written
  logic stale_watch = 1'b0;
  always @(negedge clk) begin
    if (stale_watch) check(status !== 8'hA5, "status_o shows the status from before idle");
  end

  // ---- register port -----------------------------------------------------------------------
  task automatic wr(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk);
    we = 1'b1; addr = a; wdata = d;
    @(negedge clk);
    we = 1'b0;
  endtask
  task automatic rd(input logic [7:0] a, output logic [31:0] d);
    @(negedge clk);
    re = 1'b1; addr = a;
    @(negedge clk);
    re = 1'b0;
    d = rdata;
  endtask
  task automatic rd_check(input logic [7:0] a, input logic [31:0] want, input string what);
    logic [31:0] d;
    rd(a, d);
    check(d === want, $sformatf("%s: read %h at %h, want %h", what, d, a, want));
  endtask
  task automatic wait_idle_bus(input int unsigned limit);   // until STATUS.busy = 0
    logic [31:0] d;
    int unsigned n;
    n = 0;
    rd(AStatus, d);
    while (d[StBusy] && n < limit) begin
      rd(AStatus, d);
      n++;
    end
    check(!d[StBusy], $sformatf("busy still set after %0d reads", n));
  endtask

  // a bench that hangs fails
  initial begin
    #2_000_000;
    $fatal(1, "FAIL tb_rx_regs: time-out at %0t", $time);
  end

  logic [31:0] d;
  int unsigned n0;
  initial begin
    #100 rst_n = 1'b0;
    #(5 * HalfRef) rst_n = 1'b1;
    wait (rst_w_n === 1'b1);
    xcheck = 1'b1;
    repeat (20) @(negedge clk);

    // 1. reset values
    rd_check(AId, 32'h4B4D_5258, "ID");
    rd_check(AMode, 32'h1, "MODE reset");
    rd_check(ACtrl, 32'h0, "CTRL reads 0");
    rd_check(AStatus, 32'h0001_0000, "STATUS reset");
    rd_check(APattern, 32'h10, "PATTERN reset");
    rd_check(AOvrEn, 32'h0, "OVR_EN reset");
    rd_check(AOvrBg, 32'h0, "OVR_BG reset");
    rd_check(AOvrPhase, 32'h0, "OVR_PHASE reset");
    for (int unsigned r = 0; r < 4; r++) rd_check(AOvrSm0 + 8'(4 * r), 32'h0, "OVR_SM reset");
    rd_check(ACodeBg, 32'h0, "CODE_BG reset");
    rd_check(ASymLo, 32'h0, "SYM_LO reset");
    rd_check(ASymHi, 32'h0, "SYM_HI reset");
    rd_check(AErrLo, 32'h0, "ERR_LO reset");
    rd_check(AErrHi, 32'h0, "ERR_HI reset");
    rd_check(ABubbles, 32'h0, "BUBBLES reset");
    rd_check(8'hFC, 32'h0, "an unlisted address");
    check(en === 1'b1 && status === 8'h00, "en and status_o after reset");
    check(pattern_w === 2'd0 && chk_en_w === 1'b1 && gen_en_w === 1'b0 && !ovr_b_en && !ovr_g_en
          && !ovr_sm_en && !ovr_phase_en && ovr_m === '0 && ovr_s === '0 && !idle_w,
          "wclk outputs after reset");
    check(n_wake + n_train + n_full + n_clear == 0, "a pulse after reset");

    // 2. configuration, back to back
    @(negedge clk);
    we = 1'b1;
    addr = APattern;  wdata = 32'h0000_0021; @(negedge clk);
    addr = AOvrEn;    wdata = 32'h0000_000F; @(negedge clk);
    addr = AOvrBg;    wdata = 32'h0000_0B05; @(negedge clk);
    addr = AOvrPhase; wdata = 32'h0000_009C; @(negedge clk);
    addr = AOvrSm0;   wdata = 32'h8301_7F80; @(negedge clk);
    addr = AOvrSm0 + 8'd4;  wdata = 32'h0403_0201; @(negedge clk);
    addr = AOvrSm0 + 8'd8;  wdata = 32'hC0B0_A090; @(negedge clk);
    addr = AOvrSm0 + 8'd12; wdata = 32'hFFFF_FFAA; @(negedge clk);
    addr = AMode;     wdata = 32'h0000_0003; @(negedge clk);    // reserved: ignored
    we = 1'b0;
    wait_idle_bus(40);
    @(negedge wclk);
    check(pattern_w === 2'd1 && gen_en_w === 1'b1 && chk_en_w === 1'b0, "pattern and enables in wclk");
    check(ovr_b_en && ovr_g_en && ovr_sm_en && ovr_phase_en, "override enables in wclk");
    check(ovr_b === 4'd5 && ovr_g === 4'hB && ovr_phase === 8'h9C, "boost, gain, phase overrides in wclk");
    check(ovr_s === 13'b1_1111_0000_1001 &&
          ovr_m === {7'h2A, 7'h40, 7'h30, 7'h20, 7'h10, 7'h04, 7'h03, 7'h02, 7'h01, 7'h03, 7'h01, 7'h7F, 7'h00},
          $sformatf("slicer overrides in wclk: s %b m %h", ovr_s, ovr_m));
    rd_check(APattern, 32'h21, "PATTERN read-back");
    rd_check(AOvrEn, 32'hF, "OVR_EN read-back");
    rd_check(AOvrBg, 32'hB05, "OVR_BG read-back");
    rd_check(AOvrPhase, 32'h9C, "OVR_PHASE read-back");
    rd_check(AOvrSm0, 32'h8301_7F80, "OVR_SM0 read-back");
    rd_check(AOvrSm0 + 8'd4, 32'h0403_0201, "OVR_SM1 read-back");
    rd_check(AOvrSm0 + 8'd8, 32'hC0B0_A090, "OVR_SM2 read-back");
    rd_check(AOvrSm0 + 8'd12, 32'h0000_00AA, "OVR_SM3 read-back (slicer 12 only)");
    rd_check(AMode, 32'h1, "MODE after a reserved value");

    // 3. pulses
    wr(ACtrl, 32'h1);
    wait_idle_bus(40);
    check(n_train == 1 && n_full == 0 && n_clear == 0, $sformatf("TRAIN: %0d %0d %0d pulses", n_train, n_full, n_clear));
    wr(ACtrl, 32'h2);
    wait_idle_bus(40);
    check(n_train == 1 && n_full == 1 && n_clear == 0, "FULL: one pulse");
    @(negedge clk);
    we = 1'b1; addr = ACtrl; wdata = 32'h7; @(negedge clk);
    wdata = 32'h1; @(negedge clk);
    we = 1'b0;
    wait_idle_bus(60);
    check(n_train == 3 && n_full == 2 && n_clear == 1,
          $sformatf("CTRL 7 then 1 in consecutive cycles: train %0d full %0d clear %0d pulses (want 3, 2, 1)", n_train, n_full, n_clear));

    // 4. codes and counters
    @(negedge wclk);
    b_w = 4'd9; g_w = 4'd3; zero_w = 1'b1; phase_w = 8'hE1;
    s_w = 13'b0_0000_0000_0101;
    m_w = {7'h6C, {11{7'h00}}, 7'h15};
    syms_w = 48'h1234_5678_9ABC; errs_w = 48'h0000_DEAD_BEEF; bubbles_w = 32'd77;
    locked_w = 1'b1; lost_w = 1'b1;
    repeat (30) @(negedge clk);
    rd_check(ACodeBg, 32'h01E1_0309, "CODE_BG");
    rd_check(ACodeSm0, 32'h0080_0095, "CODE_SM0");
    rd_check(ACodeSm0 + 8'd12, 32'h0000_006C, "CODE_SM3");
    rd(AStatus, d);
    check(d[11] && d[12], "STATUS locked and lost");
    rd_check(ASymLo, 32'h5678_9ABC, "SYM_LO");
    @(negedge wclk);
    syms_w = 48'hFFFF_0000_0000; errs_w = 48'hFFFF_0000_0000;
    repeat (30) @(negedge clk);
    rd_check(ASymHi, 32'h1234, "SYM_HI held by the SYM_LO read");
    rd_check(AErrLo, 32'hDEAD_BEEF, "ERR_LO held");
    rd_check(AErrHi, 32'h0, "ERR_HI held");
    rd_check(ASymLo, 32'h0, "SYM_LO, new");
    rd_check(ASymHi, 32'hFFFF, "SYM_HI, new");
    rd_check(ABubbles, 32'd77, "BUBBLES");
    wr(ACtrl, 32'h4);
    wait_idle_bus(40);
    rd_check(ASymLo, 32'h0, "SYM_LO once CLEAR has echoed");
    rd_check(AErrLo, 32'h0, "ERR_LO once CLEAR has echoed");
    rd_check(AErrHi, 32'h0, "ERR_HI once CLEAR has echoed");
    rd_check(ABubbles, 32'h0, "BUBBLES once CLEAR has echoed");

    // 5. idle (case 3)
    wr(AOvrEn, 32'h0);
    @(negedge wclk);
    status_w = 8'hA5;
    repeat (30) @(negedge clk);
    check(status === 8'hA5, $sformatf("status_o %h, want the trained A5", status));
    rd(AStatus, d);
    check(d[7:0] === 8'hA5, "STATUS[7:0] trained");
    n0 = n_train;
    @(negedge clk);
    we = 1'b1; addr = AMode; wdata = 32'h0;
    @(posedge clk);
    #1;
    check(status === 8'h00, "status_o not cleared in the idle write's cycle");
    stale_watch = 1'b1;
    @(negedge clk);
    we = 1'b0;
    check(en === 1'b1, "en dropped before wclk saw idle");
    wait (en === 1'b0);
    check(idle_w === 1'b1, "en dropped before idle_w_o");
    // the lane: clk2g stops a few ns after en falls
    #3000 wrun = 1'b0;
    rd(AStatus, d);
    check(d[StIdle] && !d[StEn] && d[7:0] == 8'h00, $sformatf("STATUS in idle: %h", d));
    wr(APattern, 32'h12);
    wr(ACtrl, 32'h1);
    repeat (50) @(negedge clk);
    check(pattern_w === 2'd1 && n_train == n0, "a write landed while wclk was stopped");
    rd(AStatus, d);
    check(d[StBusy], "busy not set while writes wait");
    wr(AMode, 32'h1);
    @(negedge clk);
    check(en === 1'b1, "en not raised within two refclk cycles of leaving idle");
    rd(AStatus, d);
    check(d[StWaking] && d[7:0] == 8'h00 && status === 8'h00, $sformatf("STATUS while waking: %h", d));
    // the lane: the bias settles, then clk2g runs
    #60000 wrun = 1'b1;
    wait_idle_bus(80);
    repeat (80) @(negedge clk);
    check(n_wake == 1, $sformatf("%0d wake pulses, want 1", n_wake));
    check(n_train == n0 + 1, $sformatf("%0d TRAIN pulses landed after idle, want 1", n_train - n0));
    check(pattern_w === 2'd2 && chk_en_w === 1'b1 && !idle_w, "the pattern written in idle, and idle_w_o, after wake");
    check(status === 8'hA6, $sformatf("status_o %h after waking, want A6", status));
    rd(AStatus, d);
    check(!d[StWaking] && !d[StIdle] && d[StEn] && d[7:0] == 8'hA6, $sformatf("STATUS after waking: %h", d));

    // idle with wclk already stopped: en drops on the drain time-out
    wrun = 1'b0;
    #5000;
    wr(AMode, 32'h0);
    repeat (20) @(negedge clk);
    check(en === 1'b1, "en dropped before the drain time-out with wclk stopped");
    repeat (30) @(negedge clk);
    check(en === 1'b0, "en not dropped after the drain time-out");
    // idle, PAM4, idle, PAM4 while stopped: the first exit's wake lands when wclk runs, and
    // the second exit's follows it once the first has echoed (a wake is never lost)
    wr(AMode, 32'h1);
    repeat (3) @(negedge clk);
    wr(AMode, 32'h0);
    repeat (60) @(negedge clk);
    wr(AMode, 32'h1);
    #20000 wrun = 1'b1;
    wait_idle_bus(80);
    repeat (80) @(negedge clk);
    check(n_wake == 3, $sformatf("%0d wake pulses in all, want 3", n_wake));
    check(status === 8'hA6 && en === 1'b1, "trained again after the second idle");
    stale_watch = 1'b0;

    // 6. reset in the middle
    wr(AOvrEn, 32'h5);
    #777 rst_n = 1'b0;
    xcheck = 1'b0;
    #(5 * HalfRef) rst_n = 1'b1;
    wait (rst_w_n === 1'b1);
    xcheck = 1'b1;
    repeat (20) @(negedge clk);
    rd_check(AOvrEn, 32'h0, "OVR_EN after reset");
    rd_check(APattern, 32'h10, "PATTERN after reset");
    rd_check(AMode, 32'h1, "MODE after reset");
    check(en === 1'b1 && !ovr_b_en && !ovr_sm_en && pattern_w == 2'd0, "outputs after reset");

    if (fails == 0) $display("PASS tb_rx_regs: %0d wake, %0d train, %0d full, %0d clear pulses", n_wake, n_train, n_full, n_clear);
    else $fatal(1, "FAIL tb_rx_regs: %0d mismatches", fails);
    $finish;
  end
endmodule
