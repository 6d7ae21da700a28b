// Bench of rx_deser into rx_prbs (Icarus: iverilog -g2012): the received path of the pattern.
//
// The reference symbols (tests/cases/, bench/prbs.py's PRBS7Q and PRBS13Q from the seed
// 'komrix', and the stress pattern) are sent as thermometer decisions on d[25:0] at 2 GHz,
// starting 3 symbols into the pattern (so the word boundary falls mid-pattern), through
// rx_deser to rx_prbs's checker on wclk. For each pattern the checker must lock, count no error
// over 60 words, and then count exactly the symbols sent wrong: a bubble (101, decoded as level
// 2) on a symbol whose level is not 2, and one symbol sent a level off.
// Prints PASS or FAIL with the count of mismatches; exits through $fatal on a failure.
// X and Z are found by the xor of all output bits (=== 1'bx): Icarus 13's $isunknown reads a
// concatenation that holds two 1-bit nets as unknown.
`timescale 1ps / 1ps
module tb_rx_prbs_deser;
  localparam int unsigned Half2g   = 250;
  localparam int unsigned N7       = 1024;
  localparam int unsigned N13      = 4096;
  localparam int unsigned NStress  = 4096;
  localparam int unsigned Period7  = 127;
  localparam int unsigned PeriodSt = 2048;
  localparam int unsigned Start    = 3;

  logic [1:0] ref7 [N7];
  logic [1:0] ref13 [N13];
  logic [1:0] refst [NStress];

  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [25:0] d = '0;
  logic [1:0]  pattern = 2'd0;
  logic        chk_en = 1'b0, clear = 1'b0;
  logic        wclk, wrst_n;
  logic [63:0] sym, lvl, gen;
  logic [95:0] therm;
  logic [7:0]  err;
  logic [2:0]  therm_prev;
  logic [1:0]  lvl_prev;
  logic [5:0]  bubble, werr;
  logic [31:0] bubble_cnt;
  logic        locked, lost;
  logic [47:0] syms, errs;

  rx_deser u_deser (
    .clk2g_i(clk2g), .rst_ni(rst_n), .d_i(d), .wclk_o(wclk), .wrst_no(wrst_n), .sym_o(sym),
    .lvl_o(lvl), .therm_o(therm), .err_o(err), .therm_prev_o(therm_prev), .lvl_prev_o(lvl_prev),
    .bubble_o(bubble), .clear_i(clear), .bubble_cnt_o(bubble_cnt)
  );
  rx_prbs u_prbs (
    .clk_i(wclk), .rst_ni(wrst_n), .pattern_i(pattern), .gen_en_i(1'b0), .chk_en_i(chk_en),
    .clear_i(clear), .rx_sym_i(sym), .gen_sym_o(gen), .locked_o(locked), .lost_o(lost),
    .word_err_o(werr), .sym_cnt_o(syms), .err_cnt_o(errs)
  );

  int unsigned fails = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      $display("FAIL %s (t = %0t)", what, $time);
      fails++;
    end
  endtask

  // ---- the source: symbol s of the current pattern, with at most two symbols sent wrong ------
  int unsigned pos = Start;        // the next symbol to send
  int          bubble_at = -1;     // send 101 on this symbol
  int          wrong_at = -1;      // send this symbol one level off
  function automatic logic [1:0] level_at(input int unsigned s);
    logic [1:0] l;
    unique case (pattern)
      2'd1:    l = ref13[s % N13];
      2'd2:    l = refst[s % PeriodSt];
      default: l = ref7[s % Period7];
    endcase
    return l;
  endfunction
  function automatic logic [2:0] therm_of(input int unsigned s);
    logic [1:0] l;
    l = level_at(s);
    if (int'(s) == bubble_at) return 3'b101;
    if (int'(s) == wrong_at) l = (l == 2'd0) ? 2'd1 : l - 2'd1;
    unique case (l)
      2'd0: return 3'b000;
      2'd1: return 3'b001;
      2'd2: return 3'b011;
      default: return 3'b111;
    endcase
  endfunction
  always #Half2g clk2g = ~clk2g;
  always @(negedge clk2g) begin
    logic [25:0] v;
    logic [2:0]  t;
    v = '0;
    for (int unsigned c = 0; c < 2; c++) begin
      for (int unsigned k = 0; k < 4; k++) begin
        t = therm_of(pos + 4 * c + k);
        for (int unsigned b = 0; b < 3; b++) v[2 * (3 * k + b) + c] = t[b];
      end
    end
    d   <= v;
    pos = pos + 8;
  end

  logic checking = 1'b0;
  always @(negedge wclk) begin
    if (checking) check((^{sym, lvl, therm, err, bubble, bubble_cnt, gen, locked, lost, werr, syms, errs}) !== 1'bx,
                        "X or Z on an output");
  end

  // a bench that hangs fails
  initial begin
    #5_000_000;
    $fatal(1, "FAIL tb_rx_prbs_deser: time-out at %0t", $time);
  end

  task automatic run(input logic [1:0] p);
    int unsigned n, e0, s0;
    @(negedge wclk);
    chk_en  = 1'b0;
    pattern = p;
    bubble_at = -1;
    wrong_at  = -1;
    @(negedge wclk);
    chk_en = 1'b1;
    clear  = 1'b1;
    @(negedge wclk);
    clear = 1'b0;
    n = 0;
    while (!locked && n < 70) begin
      @(negedge wclk);
      n++;
    end
    check(locked, $sformatf("pattern %0d: no lock in %0d words", p, n));
    repeat (60) @(negedge wclk);
    check(locked && errs == 0 && syms >= 58 * 32, $sformatf("pattern %0d: %0d errors in %0d symbols", p, errs, syms));
    // one bubble on a symbol whose level is not 2, and one symbol a level off
    s0 = pos + 64;
    while (level_at(s0) == 2'd2) s0++;
    bubble_at = int'(s0);
    wrong_at  = int'(s0 + 40);
    e0 = errs;
    repeat (12) @(negedge wclk);
    check(errs == e0 + 2, $sformatf("pattern %0d: %0d errors counted for 2 symbols sent wrong", p, errs - e0));
    check(locked && !lost, $sformatf("pattern %0d: lock lost", p));
    check(bubble_cnt == 1, $sformatf("pattern %0d: %0d bubbles counted since the clear, sent 1", p, bubble_cnt));
  endtask

  initial begin
    $readmemh("tests/cases/prbs7q_komrix.txt", ref7);
    $readmemh("tests/cases/prbs13q_komrix.txt", ref13);
    $readmemh("tests/cases/stress.txt", refst);
    for (int unsigned s = 0; s < N7; s++) if (((^ref7[s]) === 1'bx)) $fatal(1, "FAIL prbs7q case unread");
    for (int unsigned s = 0; s < N13; s++) if (((^ref13[s]) === 1'bx)) $fatal(1, "FAIL prbs13q case unread");
    for (int unsigned s = 0; s < NStress; s++) if (((^refst[s]) === 1'bx)) $fatal(1, "FAIL stress case unread");
    #(10 * Half2g) rst_n = 1'b1;
    wait (wrst_n === 1'b1);
    checking = 1'b1;
    run(2'd0);
    pos = Start;              // PRBS13Q from its start (the case file holds 4096 symbols)
    run(2'd1);
    run(2'd2);
    if (fails == 0) $display("PASS tb_rx_prbs_deser");
    else $fatal(1, "FAIL tb_rx_prbs_deser: %0d mismatches", fails);
    $finish;
  end
endmodule
