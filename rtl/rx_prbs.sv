// rx_prbs: PAM4 pattern generator and checker on the word clock (architecture, "Logic").
//
// Patterns (pattern_i), each as Gray-coded bit pairs, 32 symbols a word, symbol 0 oldest in [1:0]:
//   0 PRBS7Q   x^7 + x^6 + 1                 y[k] = y[k-7] ^ y[k-6]
//   1 PRBS13Q  x^13 + x^12 + x^2 + x + 1     y[k] = y[k-13] ^ y[k-12] ^ y[k-2] ^ y[k-1]
//   2 stress   the project's SSPRQ-style pattern, below
//   3          reserved: runs as PRBS7Q
// PRBSxxQ is the bench driver's definition (bench/prbs.py): a Fibonacci LFSR; bits 2k and 2k+1
// make symbol k, bit 2k the MSB; the pair is the Gray code of the level (00, 01, 11, 10 for
// levels 0, 1, 2, 3), so a symbol's bits [1:0] are {bit 2k, bit 2k+1}. The generator starts
// from the state that bench/prbs.py gives the seed named "komrix", so its first word is that
// seed's symbols 0..31 (checked by tb/tb_rx_prbs.sv against tests/cases/).
//
// Stress pattern: a period of 2048 symbols (64 words), built to stress what PAM4 equalisation,
// slicing and timing find hardest:
//   symbols   0..15   level 3 x 16    a long run at the top outer level (baseline wander, the
//                                     CTLE's low-frequency gain, the top slicer's threshold)
//   symbols  16..31   level 0 x 16    the largest step, 3 -> 0, after a long run, then a long run
//                                     at the bottom outer level
//   symbols  32..63   (3, 0) x 16     full-swing transitions every symbol: the channel's worst
//                                     ISI, and the most edges for the CDR at the outer levels
//   symbols 64..2047  PRBS13Q         a QPRBS-like body of 1984 symbols from the seed named
//                                     "komrix-stress", restarted every period
// A run of 16 or more level-3 symbols followed by a level 0 occurs once a period, at symbol 16
// (tests/cases/write_prbs_cases.py checks it): the checker locks on it.
//
// Generator: gen_en_i starts it at its seed (PRBSxxQ) or at the period's symbol 0 (stress); a
// change of pattern restarts it; gen_sym_o is 0 while it is off.
// Checker (self-seeding, on rx_sym_i registered once):
//   seek    PRBSxxQ: the LFSR takes each word's last 7 or 13 received bits, and the next word
//           is compared with its continuation (the same as predicting each bit from the bits
//           before it, with one LFSR for seek and lock); after LockWords words in a row without
//           a mismatch (and not all zero) it runs free. Stress: the marker fixes the period's
//           position and the symbol offset of the word; the period's generator then runs free.
//   locked  each word is compared symbol by symbol with the free-running copy; its symbol
//           errors are registered (word_err_o), and the next word adds them and the symbols to
//           the counts (CountW bits, saturating): compare and count are two register stages.
//           LostWords words in a row with LostErrs or more errors lose the lock (lost_o, sticky
//           until clear_i) and return to seek.
// Each 64-bit LFSR word is one linear map of the 7 or 13 history bits (below), so no path
// through it is more than a few XORs deep.
// chk_en_i low, or a change of pattern, returns to seek; counts hold until clear_i.
module rx_prbs #(
  parameter int unsigned CountW = 48           // counter width (a bench narrows it for saturation)
) (
  input  logic              clk_i,             // wclk
  input  logic              rst_ni,            // wclk-domain reset (rx_deser's wrst_no)
  input  logic [1:0]        pattern_i,         // 0 PRBS7Q, 1 PRBS13Q, 2 stress, 3 reserved (PRBS7Q)
  input  logic              gen_en_i,          // generator runs (from its seed when it rises)
  input  logic              chk_en_i,          // checker runs (seeks lock when it rises)
  input  logic              clear_i,           // pulse: counters and the lost flag to zero
  input  logic [63:0]       rx_sym_i,          // received word, Gray-coded, symbol 0 in [1:0]
  output logic [63:0]       gen_sym_o,         // generated word, the same format
  output logic              locked_o,          // checker locked
  output logic              lost_o,            // lock was lost since reset or clear (sticky)
  output logic [5:0]        word_err_o,        // symbol errors in the last checked word
  output logic [CountW-1:0] sym_cnt_o,         // symbols checked while locked, saturating
  output logic [CountW-1:0] err_cnt_o          // symbol errors among them, saturating
);
  localparam int unsigned Syms     = 32;       // symbols a word (interfaces, "rx_deser word")
  localparam int unsigned Bits     = 64;       // PRBS bits a word: two a symbol
  localparam int unsigned HistW    = 13;       // the longer LFSR's length
  localparam logic [1:0]  PatPrbs7  = 2'd0;
  localparam logic [1:0]  PatPrbs13 = 2'd1;
  localparam logic [1:0]  PatStress = 2'd2;
  // LFSR history h[i] = y[k-1-i]; y[k] = ^(h & taps)
  localparam logic [HistW-1:0] Taps7   = 13'b0_0000_0110_0000;  // y[k-7] ^ y[k-6]
  // y[k-13] ^ y[k-12] ^ y[k-2] ^ y[k-1]
  localparam logic [HistW-1:0] Taps13  = 13'b1_1000_0000_0011;
  localparam logic [HistW-1:0] Mask7   = 13'h007f;              // PRBS7's state bits
  localparam logic [HistW-1:0] Mask13  = 13'h1fff;
  // start states: bench/prbs.py seed_state(pattern, name) read with y[-1] as bit 0
  localparam logic [HistW-1:0] Seed7      = 13'h0019;           // PRBS7Q, "komrix"
  localparam logic [HistW-1:0] Seed13     = 13'h1664;           // PRBS13Q, "komrix"
  localparam logic [HistW-1:0] SeedStress = 13'h08b8;           // PRBS13Q, "komrix-stress"
  // stress period: 64 words; words 0 and 1 are the head, 2..63 the body
  localparam logic [5:0]  StressLast = 6'd63;
  localparam logic [5:0]  StressBody = 6'd2;
  localparam logic [63:0] StressW0   = {{16{2'b00}}, {16{2'b10}}};  // 16 x level 3, 16 x level 0
  localparam logic [63:0] StressW1   = {16{4'b0010}};               // (3, 0) x 16
  localparam logic [1:0]  GrayL3     = 2'b10;
  localparam logic [1:0]  GrayL0     = 2'b00;
  localparam int unsigned MarkerRun  = 16;     // level-3 symbols before the marker's level 0
  localparam int unsigned MarkerPos  = 16;     // the marker's level 0: symbol 16 of the period
  // lock and loss
  localparam logic [1:0]  LockWords = 2'd2;    // clean words in a row to lock: 128 bits agree
  localparam logic [2:0]  LostWords = 3'd4;    // bad words in a row to lose the lock
  localparam logic [5:0]  LostErrs  = 6'd8;    // a bad word: a quarter of its symbols wrong (a
                                               // wrong pattern or no signal reads about 3/4)
  localparam logic [CountW-1:0] CountMax = '1;

  // ---- 64 LFSR steps as one linear map --------------------------------------------------------
  // bit i of a word is the XOR of the history bits that row i of the map selects, so each bit is
  // a balanced XOR of at most 13 bits, whatever the number of steps (a step-by-step chain would
  // be 64 XORs deep). The map, for fixed taps, is worked out at elaboration.
  function automatic logic [Bits*HistW-1:0] lfsr_map(input logic [HistW-1:0] taps);
    logic [HistW*HistW-1:0] hm;    // history bit j as a mask over the starting history
    logic [Bits*HistW-1:0]  m;
    logic [HistW-1:0]       r;
    for (int unsigned j = 0; j < HistW; j++) hm[HistW*j +: HistW] = HistW'(1) << j;
    for (int unsigned i = 0; i < Bits; i++) begin
      r = '0;
      for (int unsigned j = 0; j < HistW; j++) if (taps[j]) r = r ^ hm[HistW*j +: HistW];
      m[HistW*i +: HistW] = r;
      hm = {hm[HistW*(HistW-1)-1:0], r};
    end
    return m;
  endfunction
  localparam logic [Bits*HistW-1:0] Map7  = lfsr_map(Taps7);
  localparam logic [Bits*HistW-1:0] Map13 = lfsr_map(Taps13);

  // ---- bit order: time order b[0..63] (b[2j] the MSB of symbol j) against the word ------------
  function automatic logic [Bits-1:0] word_of(input logic [Bits-1:0] b);
    logic [Bits-1:0] w;
    for (int unsigned j = 0; j < Syms; j++) w[2*j +: 2] = {b[2*j], b[2*j+1]};
    return w;
  endfunction
  // the same swap read back
  function automatic logic [Bits-1:0] bits_of(input logic [Bits-1:0] w);
    return word_of(w);
  endfunction
  // 64 LFSR bits from history h0, through a map above
  function automatic logic [Bits-1:0] lfsr_bits(input logic [HistW-1:0] h0,
                                                input logic [Bits*HistW-1:0] map);
    logic [Bits-1:0] b;
    for (int unsigned i = 0; i < Bits; i++) b[i] = ^(h0 & map[HistW*i +: HistW]);
    return b;
  endfunction
  // the history after bits b: h[i] = b[63-i]
  function automatic logic [HistW-1:0] hist_of(input logic [Bits-1:0] b);
    logic [HistW-1:0] h;
    for (int unsigned i = 0; i < HistW; i++) h[i] = b[Bits-1-i];
    return h;
  endfunction
  // stress word idx of the period, the body LFSR at lfsr
  function automatic logic [Bits-1:0] stress_word(input logic [5:0] idx,
                                                  input logic [HistW-1:0] lfsr);
    logic [Bits-1:0] w;
    if (idx == 6'd0)      w = StressW0;
    else if (idx == 6'd1) w = StressW1;
    else                  w = word_of(lfsr_bits(lfsr, Map13));
    return w;
  endfunction
  function automatic logic [HistW-1:0] stress_lfsr_next(input logic [5:0] idx,
                                                        input logic [HistW-1:0] lfsr);
    logic [HistW-1:0] n;
    if (idx == StressLast)     n = SeedStress;
    else if (idx < StressBody) n = lfsr;
    else                       n = hist_of(lfsr_bits(lfsr, Map13));
    return n;
  endfunction
  // the word at symbol offset off of a pair of words: a shifter by 16, 8, 4, 2 and 1 symbols in
  // that order, so that each stage is only as wide as the stages after it need
  function automatic logic [Bits-1:0] window(input logic [2*Bits-1:0] p, input logic [4:0] off);
    logic [2*Bits-1:0] x;
    x = p;
    for (int s = 4; s >= 0; s--) begin
      if (off[s]) x = x >> (2 << s);
    end
    return x[Bits-1:0];
  endfunction
  function automatic logic [1:0] pattern_of(input logic [1:0] p);
    return (p == PatPrbs13 || p == PatStress) ? p : PatPrbs7;
  endfunction
  function automatic logic [HistW-1:0] mask_of(input logic [1:0] p);
    return (p == PatPrbs13) ? Mask13 : Mask7;
  endfunction
  function automatic logic [HistW-1:0] seed_of(input logic [1:0] p);
    logic [HistW-1:0] s;
    unique case (p)
      PatPrbs13: s = Seed13;
      PatStress: s = SeedStress;
      default:   s = Seed7;
    endcase
    return s;
  endfunction
  // a + inc, held at CountMax past it: the carry out of the add is the overflow
  function automatic logic [CountW-1:0] sat_add(input logic [CountW-1:0] a, input logic [5:0] inc);
    logic [CountW:0] t;
    t = {1'b0, a} + (CountW+1)'(inc);
    return t[CountW] ? CountMax : t[CountW-1:0];
  endfunction

  logic [1:0] pat;
  assign pat = pattern_of(pattern_i);

  // ---- generator -------------------------------------------------------------------------------
  logic             gen_run;
  logic [1:0]       gen_pat_q, gen_pat_d;
  logic [HistW-1:0] gen_hist_q, gen_hist_d;   // LFSR history (PRBSxxQ) or body LFSR (stress)
  logic [5:0]       gen_idx_q, gen_idx_d;     // stress word of the period
  logic [Bits-1:0]  gen_word_q, gen_word_d;
  logic [Bits-1:0]  gen_bits;

  assign gen_run  = gen_en_i && (gen_pat_q == pat);
  assign gen_bits = (gen_pat_q == PatPrbs7) ? lfsr_bits(gen_hist_q, Map7)
                                             : lfsr_bits(gen_hist_q, Map13);

  always_comb begin
    gen_pat_d  = pat;
    gen_hist_d = seed_of(pat);
    gen_idx_d  = 6'd0;
    gen_word_d = '0;
    if (gen_run) begin
      if (gen_pat_q == PatStress) begin
        gen_word_d = stress_word(gen_idx_q, gen_hist_q);
        gen_hist_d = stress_lfsr_next(gen_idx_q, gen_hist_q);
        gen_idx_d  = gen_idx_q + 6'd1;
      end else begin
        gen_word_d = word_of(gen_bits);
        gen_hist_d = hist_of(gen_bits);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_pat_q  <= PatPrbs7;
      gen_hist_q <= Seed7;
      gen_idx_q  <= 6'd0;
      gen_word_q <= '0;
    end else begin
      gen_pat_q  <= gen_pat_d;
      gen_hist_q <= gen_hist_d;
      gen_idx_q  <= gen_idx_d;
      gen_word_q <= gen_word_d;
    end
  end
  assign gen_sym_o = gen_word_q;

  // ---- checker ---------------------------------------------------------------------------------
  logic [Bits-1:0]   rx_q;                    // the word under check
  logic [Bits/2-1:0] prev_q;                  // the last 16 symbols of the word before
  logic              locked_q, locked_d;
  logic [1:0]        chk_pat_q;
  logic [HistW-1:0]  hist_q, hist_d;          // expected LFSR history / stress body LFSR
  logic [5:0]        idx_q, idx_d;            // stress: the period's word after cur_q
  logic [Bits-1:0]   cur_q, cur_d;            // stress: the period's word the received starts in
  logic [4:0]        off_q, off_d;            // stress: symbol offset of the received word in cur_q
  logic [1:0]        clean_q, clean_d;
  logic [2:0]        bad_q, bad_d;
  logic              lost_q, lost_d;
  logic [5:0]        werr_q, werr_d;         // errors of the word checked last, its own stage
  logic              cnt_q, cnt_d;           // werr_q holds a word checked while locked
  logic [CountW-1:0] sym_cnt_q, sym_cnt_d, err_cnt_q, err_cnt_d;

  logic              chk_run;
  logic [Bits-1:0]   rx_bits, exp_bits, bit_err, exp_word;
  logic [2*Bits-1:0] pair;
  logic [Syms-1:0]   sym_err;
  logic [5:0]        nerr;
  logic              marker;
  logic [4:0]        marker_at;
  logic [5:0]        pos_next;                // position, in symbols, of the next word's symbol 0
  logic [3*Syms-1:0] win;                     // 48 symbols: prev_q's last 16, then rx_q

  assign chk_run   = chk_en_i && (chk_pat_q == pat);
  assign rx_bits   = bits_of(rx_q);
  assign exp_bits  = (chk_pat_q == PatPrbs7) ? lfsr_bits(hist_q, Map7)
                                             : lfsr_bits(hist_q, Map13);
  assign pair      = {stress_word(idx_q, hist_q), cur_q};
  assign exp_word  = (chk_pat_q == PatStress) ? window(pair, off_q) : word_of(exp_bits);
  assign bit_err   = rx_q ^ exp_word;
  assign win       = {rx_q, prev_q};

  always_comb begin
    nerr = '0;
    for (int unsigned j = 0; j < Syms; j++) begin
      sym_err[j] = |bit_err[2*j +: 2];
      nerr       = nerr + 6'(sym_err[j]);
    end
  end

  // marker: window symbols w-16..w-1 at level 3 and w at level 0, w = j + 16 for rx_q's symbol j.
  // The runs of 16 are built by doubling (runs of 2, 4, 8, 16), the earliest j wins.
  localparam int unsigned WinSyms = 3 * Syms / 2;     // 48
  logic [WinSyms-1:0] is3, is0;
  logic [WinSyms-2:0] run2;
  logic [WinSyms-4:0] run4;
  logic [WinSyms-8:0] run8;
  logic [Syms-1:0]    run16, hit;
  always_comb begin
    for (int unsigned p = 0; p < WinSyms; p++) begin
      is3[p] = (win[2*p +: 2] == GrayL3);
      is0[p] = (win[2*p +: 2] == GrayL0);
    end
    for (int unsigned p = 0; p < WinSyms - 1; p++) run2[p] = is3[p] & is3[p+1];
    for (int unsigned p = 0; p < WinSyms - 3; p++) run4[p] = run2[p] & run2[p+2];
    for (int unsigned p = 0; p < WinSyms - 7; p++) run8[p] = run4[p] & run4[p+4];
    // run16[j]: symbols j..j+15 of the window at level 3; then j+16 at level 0
    for (int unsigned j = 0; j < Syms; j++) begin
      run16[j] = run8[j] & run8[j+MarkerRun/2];
      hit[j]   = run16[j] & is0[j+MarkerRun];
    end
    marker    = |hit;
    marker_at = '0;
    for (int j = Syms - 1; j >= 0; j--) begin
      if (hit[j]) marker_at = 5'(j);
    end
  end
  // rx_q's symbol j is the period's symbol 16, so the next word starts at 48 - j (17..48)
  assign pos_next = 6'(MarkerPos + Syms) - 6'(marker_at);

  always_comb begin
    locked_d  = locked_q;
    hist_d    = hist_q;
    idx_d     = idx_q;
    cur_d     = cur_q;
    off_d     = off_q;
    clean_d   = 2'd0;
    bad_d     = 3'd0;
    lost_d    = lost_q;
    werr_d    = 6'd0;
    cnt_d     = 1'b0;
    sym_cnt_d = sym_cnt_q;
    err_cnt_d = err_cnt_q;
    // the counts take the word checked one word before (werr_q), so that the compare, the
    // count of its errors and the adds are two stages
    if (cnt_q) begin
      sym_cnt_d = sat_add(sym_cnt_q, 6'(Syms));
      err_cnt_d = sat_add(err_cnt_q, werr_q);
    end
    if (!chk_run) begin
      locked_d = 1'b0;
    end else if (!locked_q) begin
      if (chk_pat_q == PatStress) begin
        if (marker) begin
          locked_d = 1'b1;
          off_d    = pos_next[4:0];
          cur_d    = stress_word({5'd0, pos_next[5]}, SeedStress);
          idx_d    = {5'd0, pos_next[5]} + 6'd1;
          hist_d   = SeedStress;
        end
      end else begin
        // the LFSR takes the received state every word, so the next word is predicted from
        // the 7 or 13 received bits before it
        hist_d = hist_of(rx_bits);
        if (bit_err == '0 && (hist_of(rx_bits) & mask_of(chk_pat_q)) != '0) begin
          clean_d = clean_q + 2'd1;
          if (clean_d >= LockWords) locked_d = 1'b1;
        end
      end
    end else begin
      werr_d    = nerr;
      cnt_d     = 1'b1;
      if (chk_pat_q == PatStress) begin
        cur_d  = stress_word(idx_q, hist_q);
        hist_d = stress_lfsr_next(idx_q, hist_q);
        idx_d  = idx_q + 6'd1;
      end else begin
        hist_d = hist_of(exp_bits);
      end
      if (cnt_q && (werr_q >= LostErrs)) begin
        bad_d = bad_q + 3'd1;
        if (bad_d >= LostWords) begin
          locked_d = 1'b0;
          lost_d   = 1'b1;
        end
      end
    end
    if (clear_i) begin
      sym_cnt_d = '0;
      err_cnt_d = '0;
      lost_d    = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rx_q      <= '0;
      prev_q    <= '0;
      chk_pat_q <= PatPrbs7;
      locked_q  <= 1'b0;
      hist_q    <= '0;
      idx_q     <= 6'd0;
      cur_q     <= '0;
      off_q     <= 5'd0;
      clean_q   <= 2'd0;
      bad_q     <= 3'd0;
      lost_q    <= 1'b0;
      werr_q    <= 6'd0;
      cnt_q     <= 1'b0;
      sym_cnt_q <= '0;
      err_cnt_q <= '0;
    end else begin
      rx_q      <= rx_sym_i;
      prev_q    <= rx_q[Bits-1:Bits/2];
      chk_pat_q <= pat;
      locked_q  <= locked_d;
      hist_q    <= hist_d;
      idx_q     <= idx_d;
      cur_q     <= cur_d;
      off_q     <= off_d;
      clean_q   <= clean_d;
      bad_q     <= bad_d;
      lost_q    <= lost_d;
      werr_q    <= werr_d;
      cnt_q     <= cnt_d;
      sym_cnt_q <= sym_cnt_d;
      err_cnt_q <= err_cnt_d;
    end
  end

  assign locked_o   = locked_q;
  assign lost_o     = lost_q;
  assign word_err_o = werr_q;
  assign sym_cnt_o  = sym_cnt_q;
  assign err_cnt_o  = err_cnt_q;
endmodule
