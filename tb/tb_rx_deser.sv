// Unit bench of rx_deser (Icarus: iverilog -g2012).
//
// Stimulus: the PRBS13Q symbols of tests/cases/prbs13q_komrix.txt (bench/prbs.py, seed 'komrix')
// as thermometer decisions on d[25:0], 8 symbols a clk2g cycle, changed on clk2g's falling edge;
// every 37th symbol (from symbol 5) carries a code that is not a thermometer (010, 101, 100, 110
// in turn); the error slicer's decision on symbol 4e is (level >= 2) xor (e % 3 == 0).
// Checks, at every rising edge of wclk after wrst_no releases:
//   - the word: 32 Gray-coded symbols, levels, thermometers, 8 error bits, the bubble count of
//     the word and the previous word's symbol 31, all equal to the ones the stimulus implies;
//     the word's place in the stream is found on the first word and must then advance by
//     exactly 32 symbols a word, clk2g stop included;
//   - no X or Z on any output;
//   - wclk's period is four clk2g periods (2000 ps);
//   - while clk2g is held, wclk does not move, and the stream continues after it restarts;
//   - the bubble count equals the bubbles sent, a 6-bit copy saturates at 63, and clear_i
//     zeroes both;
//   - reset low from time 0 (a power-on reset: no edge) resets both domains;
//   - a reset in the middle drops wrst_no at once and the outputs return to their reset values.
// Prints PASS or FAIL with the count of mismatches; exits through $fatal on a failure.
// X and Z are found by the xor of all output bits (=== 1'bx): Icarus 13's $isunknown reads a
// concatenation that holds two 1-bit nets as unknown.
`timescale 1ps / 1ps
module tb_rx_deser;
  localparam int unsigned NSym      = 4096;   // symbols in the case file
  localparam int unsigned Half2g    = 250;    // ps: clk2g at 2 GHz
  localparam int unsigned BubbleGap = 37;     // a bubble every 37th symbol
  localparam int unsigned BubbleAt  = 5;

  logic [1:0] levels [NSym];
  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;   // low from time 0: a power-on reset, with no edge
  logic [25:0] d     = '0;
  logic        clear = 1'b0;
  logic        run2g = 1'b1;

  logic        wclk, wrst_n;
  logic [63:0] sym, lvl;
  logic [95:0] therm;
  logic [7:0]  err;
  logic [2:0]  therm_prev;
  logic [1:0]  lvl_prev;
  logic [5:0]  bubble;
  logic [31:0] bubble_cnt;
  logic [5:0]  bubble_cnt6;     // a copy with a 6-bit bubble count, to see it saturate

  rx_deser dut (
    .clk2g_i(clk2g), .rst_ni(rst_n), .d_i(d), .wclk_o(wclk), .wrst_no(wrst_n),
    .sym_o(sym), .lvl_o(lvl), .therm_o(therm), .err_o(err), .therm_prev_o(therm_prev),
    .lvl_prev_o(lvl_prev), .bubble_o(bubble), .clear_i(clear), .bubble_cnt_o(bubble_cnt)
  );
  rx_deser #(.BubbleW(6)) dut6 (
    .clk2g_i(clk2g), .rst_ni(rst_n), .d_i(d), .wclk_o(), .wrst_no(), .sym_o(), .lvl_o(),
    .therm_o(), .err_o(), .therm_prev_o(), .lvl_prev_o(), .bubble_o(), .clear_i(clear),
    .bubble_cnt_o(bubble_cnt6)
  );

  int unsigned fails = 0;
  int unsigned words = 0;        // words checked since the last reset
  int unsigned total = 0;        // words checked in all

  // ---- the stimulus' symbol s: thermometer, bubble flag, error bit ------------------------------
  function automatic logic [2:0] therm_of(input int unsigned s);
    logic [1:0] l;
    l = levels[s % NSym];
    if (s % BubbleGap == BubbleAt) begin
      unique case ((s / BubbleGap) % 4)
        0: return 3'b010;
        1: return 3'b101;
        2: return 3'b100;
        default: return 3'b110;
      endcase
    end
    unique case (l)
      2'd0: return 3'b000;
      2'd1: return 3'b001;
      2'd2: return 3'b011;
      default: return 3'b111;
    endcase
  endfunction
  function automatic logic is_bubble(input int unsigned s);
    return (s % BubbleGap == BubbleAt);
  endfunction
  function automatic logic [1:0] count_of(input logic [2:0] t);
    return 2'(t[0]) + 2'(t[1]) + 2'(t[2]);
  endfunction
  function automatic logic err_bit(input int unsigned s);
    return (levels[s % NSym] >= 2'd2) ^ ((s / 4) % 3 == 0);
  endfunction

  // d for clk2g cycle n: symbols 8n .. 8n+7
  function automatic logic [25:0] d_of(input int unsigned n);
    logic [25:0] v;
    logic [2:0]  t;
    v = '0;
    for (int unsigned c = 0; c < 2; c++) begin
      for (int unsigned k = 0; k < 4; k++) begin
        t = therm_of(8 * n + 4 * c + k);
        for (int unsigned b = 0; b < 3; b++) v[2 * (3 * k + b) + c] = t[b];
      end
      v[24 + c] = err_bit(8 * n + 4 * c);
    end
    return v;
  endfunction

  // ---- clk2g, and d changing on its falling edge -----------------------------------------------
  int unsigned cycle = 0;     // the clk2g cycle whose d is presented
  int unsigned bubbles_sent = 0;
  always begin
    #Half2g;
    if (run2g) clk2g = ~clk2g;
  end
  always @(negedge clk2g) begin
    cycle = cycle + 1;
    d    <= d_of(cycle);
  end

  // ---- checks at wclk ---------------------------------------------------------------------------
  int          base = -1;     // stream symbol of the word's symbol 0
  time         last_rise = 0;
  logic [63:0] e_sym, e_lvl;
  logic [95:0] e_therm;
  logic [7:0]  e_err;
  logic [5:0]  e_bub;
  logic [2:0]  t;
  logic        checking = 1'b0;

  task automatic expect_word(input int unsigned b0);
    e_sym = '0; e_lvl = '0; e_therm = '0; e_err = '0; e_bub = '0;
    for (int unsigned j = 0; j < 32; j++) begin
      t = therm_of(b0 + j);
      e_therm[3 * j +: 3] = t;
      e_lvl[2 * j +: 2]   = count_of(t);
      e_sym[2 * j +: 2]   = {e_lvl[2 * j + 1], e_lvl[2 * j + 1] ^ e_lvl[2 * j]};
      e_bub               = e_bub + 6'(is_bubble(b0 + j));
    end
    for (int unsigned e = 0; e < 8; e++) e_err[e] = err_bit(b0 + 4 * e);
  endtask

  always @(posedge wclk) begin
    if (last_rise != 0 && run2g && $time - last_rise != 4 * 2 * Half2g && checking) begin
      $display("FAIL wclk period %0t ps at %0t", $time - last_rise, $time);
      fails++;
    end
    last_rise = $time;
    if (wrst_n === 1'b1 && checking) begin
      if ((^{sym, lvl, therm, err, therm_prev, lvl_prev, bubble, bubble_cnt, bubble_cnt6, wrst_n}) === 1'bx) begin
        $display("FAIL X or Z on an output at %0t: %h %h %h %h %h %h %h %h", $time, sym, lvl, therm, err, therm_prev, lvl_prev, bubble, bubble_cnt);
        fails++;
      end
      if (base < 0) begin
        // find the word's place: a multiple of 8 symbols near the cycles sent so far
        for (int c = int'(cycle) - 16; c <= int'(cycle); c++) begin
          if (c > 0 && base < 0) begin
            expect_word(8 * c);
            if (sym == e_sym && therm == e_therm && err == e_err) base = 8 * c;
          end
        end
        // the first edge after a reset shows the output register's reset value, all zero
        if (base < 0 && !(sym == '0 && therm == '0 && err == '0 && bubble == '0)) begin
          $display("FAIL no place in the stream for the first word at %0t", $time);
          fails++;
        end
      end else begin
        base = base + 32;
      end
      if (base >= 0) begin
        expect_word(base);
        if (sym !== e_sym || lvl !== e_lvl || therm !== e_therm || err !== e_err || bubble !== e_bub) begin
          $display("FAIL word at stream symbol %0d (%0t): sym %h want %h, err %h want %h, bubbles %0d want %0d",
                   base, $time, sym, e_sym, err, e_err, bubble, e_bub);
          fails++;
        end
        if (words > 0 && (therm_prev !== therm_of(base - 1) || lvl_prev !== count_of(therm_of(base - 1)))) begin
          $display("FAIL previous symbol at stream symbol %0d: %b want %b", base, therm_prev, therm_of(base - 1));
          fails++;
        end
        bubbles_sent = bubbles_sent + e_bub;
        words++;
        total++;
      end
    end
  end

  // a bench that hangs fails
  initial begin
    #1_000_000;
    $fatal(1, "FAIL tb_rx_deser: time-out at %0t", $time);
  end

  // ---- sequence -----------------------------------------------------------------------------
  int unsigned wclk_edges;
  initial begin
    $readmemh("tests/cases/prbs13q_komrix.txt", levels);
    for (int unsigned s = 0; s < NSym; s++) begin
      if (((^levels[s]) === 1'bx)) $fatal(1, "FAIL case file unread at symbol %0d", s);
    end
    #(10 * Half2g) rst_n = 1'b1;
    @(posedge wrst_n);
    checking = 1'b1;
    repeat (40) @(posedge wclk);

    // clk2g held (idle): wclk must not move; the stream continues afterwards
    @(negedge clk2g);
    run2g = 1'b0;
    wclk_edges = 0;
    fork
      begin : count_edges
        forever @(wclk) wclk_edges++;
      end
      #(40 * Half2g);
    join_any
    disable count_edges;
    if (wclk_edges != 0) begin
      $display("FAIL wclk moved %0d times while clk2g was held", wclk_edges);
      fails++;
    end
    last_rise = 0;
    run2g = 1'b1;
    repeat (40) @(posedge wclk);

    // bubble count, then clear
    @(negedge wclk);
    if (bubble_cnt !== bubbles_sent) begin
      $display("FAIL bubble count %0d, sent %0d", bubble_cnt, bubbles_sent);
      fails++;
    end
    if (bubbles_sent < 64 || bubble_cnt6 !== 6'd63) begin
      $display("FAIL 6-bit bubble count %0d after %0d bubbles (want 63, saturated)", bubble_cnt6, bubbles_sent);
      fails++;
    end
    clear = 1'b1;
    @(posedge wclk);
    #1 clear = 1'b0;
    if (bubble_cnt !== 32'd0 || bubble_cnt6 !== 6'd0) begin
      $display("FAIL bubble count %0d (6-bit: %0d) after clear", bubble_cnt, bubble_cnt6);
      fails++;
    end
    if (bubbles_sent < 10) begin
      $display("FAIL too few bubbles sent (%0d)", bubbles_sent);
      fails++;
    end

    // reset in the middle: wrst_no drops at once, outputs back to reset values
    @(negedge wclk);
    #100 rst_n = 1'b0;
    checking = 1'b0;
    #1;
    if (wrst_n !== 1'b0 || wclk !== 1'b0 || sym !== '0 || bubble_cnt !== '0) begin
      $display("FAIL reset: wrst_no %b wclk %b sym %h bubbles %0d", wrst_n, wclk, sym, bubble_cnt);
      fails++;
    end
    #(10 * Half2g) rst_n = 1'b1;
    base = -1;
    words = 0;
    last_rise = 0;
    @(posedge wrst_n);
    checking = 1'b1;
    repeat (20) @(posedge wclk);

    if (total < 80) begin
      $display("FAIL only %0d words checked", total);
      fails++;
    end
    if (fails == 0) $display("PASS tb_rx_deser: %0d words, %0d bubbles counted before the clear", total, bubbles_sent);
    else $fatal(1, "FAIL tb_rx_deser: %0d mismatches", fails);
    $finish;
  end
endmodule
