// rx_trim: offset trim of all thirteen slicers at once, with the VGA's output shorted (zero=1).
//
// Architecture, "Logic" (rx_trim) and design review P5. With the slicer inputs at zero, a
// slicer reads 1 when its threshold (code * LSB + offset) lies below zero, so a 1 asks for a
// higher code and a 0 for a lower one. Each slicer keeps a fractional accumulator (Q8.8, in
// code steps); every word adds mu times its sign-sign vote (ones minus zeros of the word's
// eight decisions) and the lane gets the accumulator rounded. Three phases:
//   coarse  CoarseWords words at MuCoarse, to reach any offset inside the trim range;
//   fine    MuFine, until every slicer's vote has changed sign CrossMin times (it dithers
//           about its 50% point), at least FineMin words;
//   average AvgWords more words at MuFine; the trim is the mean of the applied codes over
//           them, kept as a fraction so that rx_levels rounds each threshold once (P5).
// Failure, both clean (the state stops, the codes hold, done_o stays low, fail_o rises):
//   a slicer held at +-TrimMax with its vote still pushing outward for SatWords words (the
//   offset lies past the trim range); or TimeoutWords words pass before the average ends.
// Decisions from rx_deser's word: slicer 3k+t (phase k; t = 0 low, 1 mid, 2 high) decides
// symbols 4n+k, bit t of therm_i's symbol; slicer 12 is err_i.

module rx_trim (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         start_i,    // pulse: begin a trim (the lane must hold zero=1)
  input  logic [95:0]  therm_i,    // rx_deser: symbol j's {high, mid, low} at [3j+2:3j]
  input  logic [7:0]   err_i,      // rx_deser: the error slicer on symbols 0, 4, ..., 28
  output logic         busy_o,     // a trim is running: code_o drives the slicers
  output logic         done_o,     // the last trim ended on its means (held until start_i)
  output logic         fail_o,     // the last trim failed (held until start_i)
  output logic [12:0]  sat_o,      // slicers whose code saturated (with fail_o)
  output logic [103:0] code_o,     // applied codes while busy: signed, 8 bits a slicer
  output logic [207:0] trim_o      // trims, signed Q8.8 code steps, 16 bits a slicer
);

  localparam int unsigned NSlicers = 13;              // 12 data slicers and the error slicer
  localparam int unsigned FracW = 8;                // fraction bits of every accumulator
  localparam int unsigned AccW = 16;               // Q8.8: +-128 code steps
  // +-40 steps: 4 sigma of the raw offset (12 mV, architecture rx_slicer) at the smallest
  // LSB (2.5 mV) is 19 steps; 40 leaves the level L3 (about 50 steps) plus trim inside 127
  localparam logic signed [AccW-1:0] TrimMax = 16'sd10240;   // 40 steps in Q8.8
  // coarse step 1/8 step a decision, at most one step a word: 40 steps in 40 words
  localparam logic signed [AccW-1:0] MuCoarse = 16'sd32;
  // fine step 1/64 step a decision: a word moves the code by at most 1/8 step, so the three
  // words of loop latency (architecture R1) leave a limit cycle well inside one step
  localparam logic signed [AccW-1:0] MuFine = 16'sd4;
  localparam logic [15:0] CoarseWords = 16'd96;   // 40 steps plus the latency's overshoot
  localparam logic [15:0] FineMin = 16'd64;       // at least 8 steps of fine walking
  localparam logic [2:0]  CrossMin = 3'd4;        // four reversals: the code dithers
  localparam logic [15:0] AvgWords = 16'd256;     // 2048 decisions a slicer in the mean
  localparam int unsigned AvgShift = 8;           // log2(AvgWords), equal to FracW
  localparam logic [4:0]  SatWords = 5'd16;       // a dither at the limit reverses sooner
  // the whole trim normally takes 96 + about 100 + 256 words; 2048 words (4.1 us) is the
  // time-out past which the trim stops with a failure
  localparam logic [15:0] TimeoutWords = 16'd2048;
  localparam int unsigned SumW = 8 + AvgShift;      // the sum of AvgWords 8-bit codes

  typedef enum logic [1:0] {
    TrimIdle   = 2'd0,
    TrimCoarse = 2'd1,
    TrimFine   = 2'd2,
    TrimAvg    = 2'd3
  } tstate_e;

  tstate_e state_q, state_d;
  logic [15:0] timer_q, timer_d;     // words since start
  logic [15:0] phase_cnt_q, phase_cnt_d;   // words in the current phase
  logic done_q, done_d, fail_q, fail_d;
  logic [NSlicers-1:0] sat_flag_q, sat_flag_d;
  logic signed [AccW-1:0] acc_q [NSlicers];
  logic signed [AccW-1:0] acc_d [NSlicers];
  logic signed [SumW-1:0] sum_q [NSlicers];
  logic signed [SumW-1:0] sum_d [NSlicers];
  logic signed [AccW-1:0] trim_q [NSlicers];
  logic signed [AccW-1:0] trim_d [NSlicers];
  logic [4:0] satcnt_q [NSlicers];
  logic [4:0] satcnt_d [NSlicers];
  logic [2:0] cross_q [NSlicers];
  logic [2:0] cross_d [NSlicers];
  logic lastsgn_q [NSlicers];             // 1: the last non-zero vote was positive
  logic lastsgn_d [NSlicers];

  // each slicer's eight decisions of the word, slicer i at [8i+7:8i], bit n the n-th in time
  logic [103:0] raw;
  always_comb begin
    for (int n = 0; n < 8; n++) begin
      for (int k = 0; k < 4; k++) begin
        for (int t = 0; t < 3; t++) raw[8*(3*k+t) + n] = therm_i[3*(4*n+k) + t];
      end
      raw[8*12 + n] = err_i[n];
    end
  end

  // number of ones among a slicer's eight decisions
  function automatic logic [3:0] ones8(input logic [7:0] b);
    logic [3:0] c;
    c = 4'd0;
    for (int k = 0; k < 8; k++) c = c + {3'd0, b[k]};
    return c;
  endfunction

  // nearest code of a Q8.8 value
  // (acc_q stays inside +-TrimMax, so the sum cannot wrap)
  function automatic logic signed [7:0] round_code(input logic signed [AccW-1:0] v);
    return v[AccW-1:FracW] + {7'd0, v[FracW-1]};
  endfunction

  logic mu_fine;
  logic all_crossed;
  logic any_fail_sat;
  logic signed [5:0]    vote_w [NSlicers];    // ones minus zeros of the word, -8..8
  logic signed [AccW-1:0] step_w [NSlicers];
  logic signed [AccW:0]   next_w [NSlicers];
  logic signed [7:0]    code_w [NSlicers];    // the code the lane gets
  logic signed [SumW-1:0] sum_w [NSlicers];     // the codes of the average, this word's included

  always_comb begin
    mu_fine = (state_q == TrimFine) || (state_q == TrimAvg);
    for (int i = 0; i < NSlicers; i++) begin
      vote_w[i] = $signed({2'b00, ones8(raw[8*i +: 8])}) * 6'sd2 - 6'sd8;
      step_w[i] = $signed({{(AccW-6){vote_w[i][5]}}, vote_w[i]}) * (mu_fine ? MuFine : MuCoarse);
      next_w[i] = {acc_q[i][AccW-1], acc_q[i]} + {step_w[i][AccW-1], step_w[i]};
      code_w[i] = round_code(acc_q[i]);
      sum_w[i] = sum_q[i] + {{(SumW-8){code_w[i][7]}}, code_w[i]};
    end
  end

  always_comb begin
    state_d = state_q;
    timer_d = timer_q;
    phase_cnt_d = phase_cnt_q;
    done_d = done_q;
    fail_d = fail_q;
    sat_flag_d = sat_flag_q;
    all_crossed = 1'b1;
    any_fail_sat = 1'b0;
    for (int i = 0; i < NSlicers; i++) begin
      acc_d[i] = acc_q[i];
      sum_d[i] = sum_q[i];
      trim_d[i] = trim_q[i];
      satcnt_d[i] = satcnt_q[i];
      cross_d[i] = cross_q[i];
      lastsgn_d[i] = lastsgn_q[i];
    end

    if (state_q != TrimIdle) begin
      timer_d = timer_q + 16'd1;
      phase_cnt_d = phase_cnt_q + 16'd1;
      for (int i = 0; i < NSlicers; i++) begin
        if (next_w[i] > $signed({TrimMax[AccW-1], TrimMax})) begin
          acc_d[i] = TrimMax;
        end else if (next_w[i] < -$signed({TrimMax[AccW-1], TrimMax})) begin
          acc_d[i] = -TrimMax;
        end else begin
          acc_d[i] = next_w[i][AccW-1:0];
        end
        // saturation: at the limit and still pushed outward
        if (((acc_q[i] == TrimMax) && (vote_w[i] > 6'sd0)) ||
            ((acc_q[i] == -TrimMax) && (vote_w[i] < 6'sd0))) begin
          if (satcnt_q[i] != SatWords) satcnt_d[i] = satcnt_q[i] + 5'd1;
        end else begin
          satcnt_d[i] = 5'd0;
        end
        if (satcnt_q[i] == SatWords) begin
          any_fail_sat = 1'b1;
          sat_flag_d[i] = 1'b1;
        end
        // reversals of the vote's sign, counted in the fine phase
        if (vote_w[i] != 6'sd0) begin
          lastsgn_d[i] = (vote_w[i] > 6'sd0);
          if ((state_q == TrimFine) && (lastsgn_q[i] != (vote_w[i] > 6'sd0)) &&
              (cross_q[i] != CrossMin)) begin
            cross_d[i] = cross_q[i] + 3'd1;
          end
        end
        if (cross_q[i] != CrossMin) all_crossed = 1'b0;
        if (state_q == TrimAvg) begin
          sum_d[i] = sum_w[i];
        end
      end
    end

    unique case (state_q)
      TrimIdle: begin
        // waits for start_i (below)
      end
      TrimCoarse: begin
        if (phase_cnt_q == CoarseWords - 16'd1) begin
          state_d = TrimFine;
          phase_cnt_d = 16'd0;
        end
      end
      TrimFine: begin
        if ((phase_cnt_q >= FineMin) && all_crossed) begin
          state_d = TrimAvg;
          phase_cnt_d = 16'd0;
          for (int i = 0; i < NSlicers; i++) sum_d[i] = '0;
        end
      end
      TrimAvg: begin
        if (phase_cnt_q == AvgWords - 16'd1) begin
          state_d = TrimIdle;
          done_d = 1'b1;
          // the mean of the applied codes over the last AvgWords words (this word's
          // included): the code dithers between two neighbours so that the slicer reads 50%
          // ones, and the mean of its codes is the fraction between them. With 256 words the
          // sum of 8-bit codes is the mean in Q8.8 exactly. P5: rounding to a code comes
          // later, once, in rx_levels
          for (int i = 0; i < NSlicers; i++) trim_d[i] = sum_w[i][AccW-1:0];
        end
      end
      default: state_d = TrimIdle;
    endcase

    // failures end the trim where it stands
    if (state_q != TrimIdle) begin
      if (any_fail_sat || (timer_q == TimeoutWords - 16'd1)) begin
        if (!done_d) begin
          state_d = TrimIdle;
          fail_d = 1'b1;
        end
      end
    end

    if (start_i) begin
      state_d = TrimCoarse;
      timer_d = 16'd0;
      phase_cnt_d = 16'd0;
      done_d = 1'b0;
      fail_d = 1'b0;
      sat_flag_d = '0;
      for (int i = 0; i < NSlicers; i++) begin
        acc_d[i] = '0;
        sum_d[i] = '0;
        satcnt_d[i] = 5'd0;
        cross_d[i] = 3'd0;
        lastsgn_d[i] = 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TrimIdle;
      timer_q <= 16'd0;
      phase_cnt_q <= 16'd0;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      sat_flag_q <= '0;
      for (int i = 0; i < NSlicers; i++) begin
        acc_q[i] <= '0;
        sum_q[i] <= '0;
        trim_q[i] <= '0;
        satcnt_q[i] <= 5'd0;
        cross_q[i] <= 3'd0;
        lastsgn_q[i] <= 1'b0;
      end
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      phase_cnt_q <= phase_cnt_d;
      done_q <= done_d;
      fail_q <= fail_d;
      sat_flag_q <= sat_flag_d;
      for (int i = 0; i < NSlicers; i++) begin
        acc_q[i] <= acc_d[i];
        sum_q[i] <= sum_d[i];
        trim_q[i] <= trim_d[i];
        satcnt_q[i] <= satcnt_d[i];
        cross_q[i] <= cross_d[i];
        lastsgn_q[i] <= lastsgn_d[i];
      end
    end
  end

  always_comb begin
    busy_o = (state_q != TrimIdle);
    done_o = done_q;
    fail_o = fail_q;
    sat_o = sat_flag_q;
    for (int i = 0; i < NSlicers; i++) begin
      code_o[8*i +: 8] = code_w[i];
      trim_o[16*i +: 16] = trim_q[i];
    end
  end

endmodule
