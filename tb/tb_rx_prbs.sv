// Unit bench of rx_prbs (Icarus: iverilog -g2012).
//
// References: tests/cases/prbs7q_komrix.txt and prbs13q_komrix.txt (bench/prbs.py, seed
// 'komrix') and tests/cases/stress.txt (two periods of the stress pattern), written by
// tests/cases/write_prbs_cases.py; the bench Gray-codes their levels itself (0, 1, 2, 3 ->
// 00, 01, 11, 10).
// Checks:
//   1. the generator's words, from its start, equal the references: PRBS7Q 1024 symbols,
//      PRBS13Q 4096, stress 4096 (two periods, so its restart too);
//   2. the checker, fed the references at symbol offsets 0, 5, 17 and 31 from a word boundary,
//      locks within LockBy words (stress: within one period) and counts no error over 100 words;
//      each symbol flipped afterwards counts exactly one error; a wrong stream loses the lock
//      (lost_o) and the right one relocks; clear_i zeroes the counts and lost_o;
//   3. all-zero words and the wrong PRBS never lock;
//   4. a copy with 8-bit counters saturates both counts at 255;
//   5. no X or Z on an output at any clock after reset.
// Prints PASS or FAIL with the count of mismatches; exits through $fatal on a failure.
// X and Z are found by the xor of all output bits (=== 1'bx): Icarus 13's $isunknown reads a
// concatenation that holds two 1-bit nets as unknown.
`timescale 1ps / 1ps
module tb_rx_prbs;
  localparam int unsigned Half     = 1000;    // ps: wclk at 500 MHz
  localparam int unsigned N7       = 1024;
  localparam int unsigned N13      = 4096;
  localparam int unsigned NStress  = 4096;
  localparam int unsigned Period7  = 127;
  localparam int unsigned PeriodSt = 2048;

  logic [1:0] ref7 [N7];
  logic [1:0] ref13 [N13];
  logic [1:0] refst [NStress];

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  pattern = 2'd0;
  logic        gen_en = 1'b0, chk_en = 1'b0, clear = 1'b0;
  logic [63:0] rx = '0;
  logic [63:0] gen;
  logic        locked, lost;
  logic [5:0]  werr;
  logic [47:0] syms, errs;
  logic [63:0] gen8;
  logic        locked8, lost8;
  logic [5:0]  werr8;
  logic [7:0]  syms8, errs8;

  rx_prbs dut (
    .clk_i(clk), .rst_ni(rst_n), .pattern_i(pattern), .gen_en_i(gen_en), .chk_en_i(chk_en),
    .clear_i(clear), .rx_sym_i(rx), .gen_sym_o(gen), .locked_o(locked), .lost_o(lost),
    .word_err_o(werr), .sym_cnt_o(syms), .err_cnt_o(errs)
  );
  rx_prbs #(.CountW(8)) dut8 (
    .clk_i(clk), .rst_ni(rst_n), .pattern_i(pattern), .gen_en_i(gen_en), .chk_en_i(chk_en),
    .clear_i(clear), .rx_sym_i(rx), .gen_sym_o(gen8), .locked_o(locked8), .lost_o(lost8),
    .word_err_o(werr8), .sym_cnt_o(syms8), .err_cnt_o(errs8)
  );

  always #Half clk = ~clk;

  int unsigned fails = 0;
  logic        after_reset = 1'b0;
  always @(negedge clk) begin
    if (after_reset && (^{gen, locked, lost, werr, syms, errs, gen8, locked8, lost8, werr8, syms8, errs8}) === 1'bx) begin
      $display("FAIL X or Z on an output at %0t", $time);
      fails++;
    end
  end

  function automatic logic [1:0] gray(input logic [1:0] l);
    return {l[1], l[1] ^ l[0]};
  endfunction
  // symbol s of pattern p (reference levels)
  function automatic logic [1:0] level_at(input logic [1:0] p, input int unsigned s);
    logic [1:0] l;
    unique case (p)
      2'd1:    l = ref13[s % N13];
      2'd2:    l = refst[s % PeriodSt];
      default: l = ref7[s % Period7];
    endcase
    return l;
  endfunction
  function automatic logic [63:0] word_at(input logic [1:0] p, input int unsigned s0);
    logic [63:0] w;
    for (int unsigned j = 0; j < 32; j++) w[2*j +: 2] = gray(level_at(p, s0 + j));
    return w;
  endfunction

  // ---- the source: words of pattern src_pat from symbol src_pos, one a clock -----------------
  logic [1:0]  src_pat = 2'd0;
  int unsigned src_pos = 0;
  logic        src_zero = 1'b0;      // all-zero words
  logic [63:0] inj = '0;             // xor mask on the next word only
  task automatic send(input int unsigned n);
    repeat (n) begin
      @(negedge clk);
      rx      = src_zero ? 64'd0 : (word_at(src_pat, src_pos) ^ inj);
      inj     = '0;
      src_pos = src_pos + 32;
    end
  endtask

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      $display("FAIL %s (t = %0t)", what, $time);
      fails++;
    end
  endtask

  // ---- 1. generator --------------------------------------------------------------------------
  task automatic gen_test(input logic [1:0] p, input int unsigned nsym);
    int unsigned bad;
    bad = 0;
    @(negedge clk);
    gen_en  = 1'b0;
    pattern = p;
    repeat (2) @(negedge clk);
    gen_en = 1'b1;
    for (int unsigned w = 0; w < nsym / 32; w++) begin
      @(negedge clk);
      if (gen !== word_at(p, 32 * w)) begin
        if (bad < 3) $display("FAIL generator pattern %0d word %0d: %h want %h", p, w, gen, word_at(p, 32 * w));
        bad++;
      end
    end
    fails += bad;
    gen_en = 1'b0;
  endtask

  // ---- 2. checker ----------------------------------------------------------------------------
  localparam int unsigned LockBy7  = 4;     // words to lock on a PRBS: register, two clean, margin
  localparam int unsigned LockBySt = 67;    // stress: the marker comes once in 64 words
  task automatic chk_test(input logic [1:0] p, input int unsigned offset, input int unsigned start);
    int unsigned n, e0, s0;
    @(negedge clk);
    chk_en  = 1'b0;
    pattern = p;
    src_pat = p;
    src_pos = start + offset;
    src_zero = 1'b0;
    send(2);
    clear = 1'b1;
    chk_en = 1'b1;
    send(1);
    clear = 1'b0;
    n = 0;
    while (!locked && n < ((p == 2'd2) ? LockBySt : LockBy7)) begin
      send(1);
      n++;
    end
    check(locked, $sformatf("pattern %0d offset %0d: no lock in %0d words", p, offset, n));
    check(!lost && errs == 0 && syms == 0, $sformatf("pattern %0d offset %0d: counts before the first checked word", p, offset));
    send(100);
    check(locked && errs == 0, $sformatf("pattern %0d offset %0d: %0d errors on a clean stream", p, offset, errs));
    check(syms >= 97 * 32 && syms <= 100 * 32 && syms % 32 == 0,
          $sformatf("pattern %0d offset %0d: %0d symbols counted over 100 words", p, offset, syms));
    // flipped symbols: 1, then 3 in one word, then 7 (below the loss threshold)
    e0 = errs;
    inj = 64'h1 << 14;
    send(1);
    inj = (64'h1 << 0) | (64'h2 << 20) | (64'h3 << 62);
    send(1);
    inj = 64'h5555_0000_0000_0055 & 64'h0015_0000_0000_0055;   // 4 + 3 symbols
    send(4);
    check(errs == e0 + 11, $sformatf("pattern %0d offset %0d: %0d errors counted for 11 flipped symbols", p, offset, errs - e0));
    check(werr == 0, "word error count after clean words");
    check(locked && !lost, $sformatf("pattern %0d offset %0d: lock lost on a few errors", p, offset));
  endtask

  task automatic loss_test(input logic [1:0] p);
    // the stream jumps by 1000 symbols (not a multiple of the period): the lock is lost
    int unsigned n;
    src_pos = src_pos + 1000 + 1;
    n = 0;
    while (!lost && n < 8) begin
      send(1);
      n++;
    end
    check(lost && !locked && n >= 5, $sformatf("pattern %0d: lock not lost (or lost too early, %0d words) on a wrong stream", p, n));
    send((p == 2'd2) ? LockBySt : LockBy7);
    check(locked, $sformatf("pattern %0d: no relock", p));
    @(negedge clk);
    clear = 1'b1;
    send(1);
    clear = 1'b0;
    check(!lost && syms == 0 && errs == 0, $sformatf("pattern %0d: clear left lost %b, %0d symbols, %0d errors", p, lost, syms, errs));
  endtask

  // a bench that hangs fails
  initial begin
    #20_000_000;
    $fatal(1, "FAIL tb_rx_prbs: time-out at %0t", $time);
  end

  // ---- sequence ------------------------------------------------------------------------------
  initial begin
    $readmemh("tests/cases/prbs7q_komrix.txt", ref7);
    $readmemh("tests/cases/prbs13q_komrix.txt", ref13);
    $readmemh("tests/cases/stress.txt", refst);
    for (int unsigned s = 0; s < N7; s++) if (((^ref7[s]) === 1'bx)) $fatal(1, "FAIL prbs7q case unread at %0d", s);
    for (int unsigned s = 0; s < N13; s++) if (((^ref13[s]) === 1'bx)) $fatal(1, "FAIL prbs13q case unread at %0d", s);
    for (int unsigned s = 0; s < NStress; s++) if (((^refst[s]) === 1'bx)) $fatal(1, "FAIL stress case unread at %0d", s);
    #100 rst_n = 1'b0;
    #(3 * Half) rst_n = 1'b1;
    after_reset = 1'b1;

    gen_test(2'd0, N7);
    gen_test(2'd1, N13);
    gen_test(2'd2, NStress);
    gen_test(2'd3, N7);      // reserved: PRBS7Q

    chk_test(2'd0, 0, 3);
    loss_test(2'd0);
    chk_test(2'd0, 5, 40);
    chk_test(2'd1, 17, 0);
    loss_test(2'd1);
    chk_test(2'd1, 31, 100);
    chk_test(2'd2, 0, 0);
    loss_test(2'd2);
    chk_test(2'd2, 5, 700);
    chk_test(2'd2, 17, 1500);
    chk_test(2'd2, 31, 2040);   // the marker falls across a word boundary of the period's end

    // 3. never lock on zeros or on the wrong PRBS
    @(negedge clk);
    chk_en = 1'b0;
    pattern = 2'd0;
    src_zero = 1'b1;
    send(1);
    chk_en = 1'b1;
    send(20);
    check(!locked, "locked on all-zero words");
    src_zero = 1'b0;
    src_pat = 2'd1;
    src_pos = 0;
    send(40);
    check(!locked, "PRBS7Q checker locked on PRBS13Q");

    // 4. 8-bit counters: 7 errors a word keeps the lock and runs both counts to 255
    pattern = 2'd0;
    src_pat = 2'd0;
    send(LockBy7 + 1);
    clear = 1'b1;
    send(1);
    clear = 1'b0;
    for (int unsigned w = 0; w < 40; w++) begin
      inj = 64'h0000_0000_0001_5555 & 64'h0000_0000_0000_1555;   // 7 symbols
      send(1);
    end
    send(3);   // the counts take a word's errors two words after the checker's register
    check(locked8 && syms8 == 8'd255 && errs8 == 8'd255,
          $sformatf("8-bit counters: locked %b, %0d symbols, %0d errors (want 255, 255)", locked8, syms8, errs8));
    check(locked && errs == 40 * 7, $sformatf("48-bit counters: %0d errors for 280 flipped symbols", errs));

    if (fails == 0) $display("PASS tb_rx_prbs");
    else $fatal(1, "FAIL tb_rx_prbs: %0d mismatches", fails);
    $finish;
  end
endmodule
