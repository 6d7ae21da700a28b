// rx_trim: offset trim of all thirteen slicers at once, with the VGA's output shorted (zero=1).
//
// Architecture, "Logic" (rx_trim) and design review P5. With the slicer inputs at zero, a
// slicer reads 1 when its threshold (code * LSB + offset) lies below zero, so a 1 asks for a
// higher code and a 0 for a lower one. Each slicer keeps a fractional accumulator (in code
// steps); the lane gets the accumulator rounded, as its sign and magnitude (code_o).
// One adder for all thirteen: the slicers are visited in turn, one a word (a round is 13
// words); at its visit a slicer's accumulator adds mu times the sign-sign vote of that word's
// eight decisions (ones minus zeros). A code reaches its slicer about four words late
// (architecture R1 and rx_deser's register) and then through the DAC's code filter (tau 24 to
// 48 ns over the corners), so the threshold trails the code by one to three rounds. The fine
// step keeps the loop linear under that lag; the coarse step overshoots by up to about 7
// steps, which the fine phase walks back. Three phases, counted in rounds:
//   coarse  CoarseRounds rounds at MuCoarse, to reach any offset inside the trim range;
//   fine    MuFine, until every slicer's vote has changed sign CrossMin times (it dithers
//           about its 50% point), at least FineMin rounds;
//   average AvgRounds more rounds at MuFine; the trim is the mean of the applied codes over
//           them (each visit adds the code the slicer held through its round), kept as a
//           fraction so that rx_levels rounds each threshold once (P5).
// Failure, both clean (the state stops, the codes hold, done_o stays low, fail_o rises, the
// trims read zero):
//   a slicer held at +-TrimMax with its vote still pushing outward at two visits in a row,
//   from the fine phase's round FineMin on (the offset lies past the trim range, +-39.5
//   steps); or TimeoutWords words pass before the average ends.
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
  output logic [103:0] code_o,     // applied codes while busy: slicer i's {s, m[6:0]} at
                                   // [8i+7:8i], the lane's sign and magnitude
  output logic [207:0] trim_o      // trims, signed Q8.8 code steps, 16 bits a slicer
);

  localparam int unsigned NSlicers = 13;            // 12 data slicers and the error slicer
  localparam logic [3:0]  LastSlicer = 4'd12;
  // accumulator: code steps in Q6.5 plus the sign: +-TrimMax (40 steps) needs six integer
  // bits, and the finest step (MuFine, 1/32 step a decision) five fraction bits
  localparam int unsigned FracW = 5;
  localparam int unsigned AccW = 12;
  // the accumulator is kept half a step high, so that its integer part is the rounded code
  localparam logic signed [AccW-1:0] Half = 12'sd16;
  // +-40 steps: 4 sigma of the raw offset (12 mV, architecture rx_slicer) at the smallest
  // LSB (2.5 mV) is 19 steps; 40 leaves the level L3 (about 50 steps) plus trim inside 127
  localparam logic signed [AccW-1:0] TrimMax = 12'sd1280;    // 40 steps in Q6.5
  // coarse step 1/4 step a decision, at most two steps a visit: 40 steps in 20 rounds
  localparam int unsigned MuCoarseSh = 3;                    // 2^3 / 32
  // fine step 1/32 step a decision: a visit moves the code by at most 1/4 step
  localparam int unsigned MuFineSh = 0;                      // 2^0 / 32
  localparam logic [4:0]  CoarseRounds = 5'd24;   // 40 steps plus the dither of the last
  // at least 2 steps of fine walking, and 4.3 tau at 48 ns for the coarse lag to decay before
  // the saturation test is armed
  localparam logic [4:0]  FineMin = 5'd8;
  localparam logic [2:0]  CrossMin = 3'd4;        // four reversals: the code dithers
  localparam logic [4:0]  AvgRounds = 5'd31;      // the last of 32 rounds: 256 decisions a
                                                  // slicer in the mean
  localparam int unsigned AvgShift = 5;           // log2 of the 32 rounds
  localparam int unsigned TrimFracW = 8;          // trim_o: Q8.8 code steps
  // the sum of 32 codes of +-41: twelve bits and the sign
  localparam int unsigned SumW = 13;
  // the whole trim normally takes 64 to 100 rounds (830 to 1,300 words with the code
  // filter's lag); 2048 words (4.1 us) is the time-out past which the trim stops with a failure
  localparam logic [10:0] TimeoutLast = 11'd2047;

  typedef enum logic [1:0] {
    TrimIdle   = 2'd0,
    TrimCoarse = 2'd1,
    TrimFine   = 2'd2,
    TrimAvg    = 2'd3
  } tstate_e;

  tstate_e state_q, state_d;
  logic [10:0] timer_q, timer_d;     // words since start
  logic [3:0]  slot_q, slot_d;       // the slicer visited this word
  logic [4:0]  rounds_q, rounds_d;   // rounds in the current phase
  logic done_q, done_d, fail_q, fail_d;
  logic [NSlicers-1:0] sat_flag_q, sat_flag_d;
  // The loop state of the slicers (accumulator, reversals, last sign, saturation) is a ring
  // that turns one place a word while the trim runs: place 0 holds the slicer visited this word
  // and the updated state goes in at place 12, so no visit selects among thirteen.
  logic signed [AccW-1:0] acc_q [NSlicers];     // half a step high (Half)
  logic signed [SumW-1:0] sum_q [NSlicers];     // the sum of the average, then the trim
                                                // (a ring too, home when the trim ends)
  logic [NSlicers-1:0] satlast_q;               // at the limit, pushed outward, last visit
  logic [2:0] cross_q [NSlicers];
  logic [7:0] code_q [NSlicers];                // the applied code as {s, m}, set at each visit
  logic [NSlicers-1:0] lastsgn_q;               // 1: the last non-zero vote was positive

  // the visited slicer's eight decisions of the word, bit n the n-th in time
  logic [7:0] raw;
  always_comb begin
    raw = '0;
    for (int n = 0; n < 8; n++) begin
      for (int k = 0; k < 4; k++) begin
        for (int t = 0; t < 3; t++) begin
          if (slot_q == 4'(3*k+t)) raw[n] = therm_i[3*(4*n+k) + t];
        end
      end
      if (slot_q == LastSlicer) raw[n] = err_i[n];
    end
  end

  // number of ones among a slicer's eight decisions
  function automatic logic [3:0] ones8(input logic [7:0] b);
    logic [3:0] c;
    c = 4'd0;
    for (int k = 0; k < 8; k++) c = c + {3'd0, b[k]};
    return c;
  endfunction

  // the visited slicer's state and its update
  logic signed [AccW-1:0] acc_v, next_v, acc_new;
  logic signed [SumW-1:0] sum_v, sum_new;
  logic [2:0] cross_v, cross_new;
  logic lastsgn_v, lastsgn_new, satlast_v, satlast_new;
  logic signed [4:0] vote;         // ones minus zeros of the word, -8..8
  logic signed [6:0] code_v;       // its applied code
  logic signed [6:0] code_new;     // the code it applies next
  logic [7:0] sm_new;              // the same as the lane's sign and magnitude
  logic round_end;

  always_comb begin
    acc_v = acc_q[0];
    cross_v = cross_q[0];
    lastsgn_v = lastsgn_q[0];
    satlast_v = satlast_q[0];
    sum_v = sum_q[0];
    vote = $signed({1'b0, ones8(raw)}) * 5'sd2 - 5'sd8;
    code_v = acc_v[AccW-1:FracW];
    next_v = acc_v + (AccW'(vote) <<< ((state_q == TrimCoarse) ? MuCoarseSh : MuFineSh));
    if (next_v > TrimMax + Half) acc_new = TrimMax + Half;
    else if (next_v < -TrimMax + Half) acc_new = -TrimMax + Half;
    else acc_new = next_v;
    // saturation: at the limit and still pushed outward
    satlast_new = ((acc_v == TrimMax + Half) && (vote > 5'sd0)) ||
                  ((acc_v == -TrimMax + Half) && (vote < 5'sd0));
    // reversals of the vote's sign, counted in the fine phase
    cross_new = cross_v;
    lastsgn_new = lastsgn_v;
    if (vote != 5'sd0) begin
      lastsgn_new = (vote > 5'sd0);
      if ((state_q == TrimFine) && (lastsgn_v != (vote > 5'sd0)) && (cross_v != CrossMin)) begin
        cross_new = cross_v + 3'd1;
      end
    end
    sum_new = sum_v + SumW'(code_v);
    code_new = acc_new[AccW-1:FracW];
    sm_new = {code_new[6], code_new[6] ? 7'(-code_new) : code_new};
    round_end = (slot_q == LastSlicer);
  end

  logic all_crossed;
  always_comb begin
    all_crossed = 1'b1;
    for (int i = 0; i < NSlicers; i++) begin
      if (cross_q[i] != CrossMin) all_crossed = 1'b0;
    end
  end

  // the control: phases, the time-out and the failures
  logic visit, clear_sum, clear_all, sat_fail;
  always_comb begin
    state_d = state_q;
    timer_d = timer_q;
    slot_d = slot_q;
    rounds_d = rounds_q;
    done_d = done_q;
    fail_d = fail_q;
    sat_flag_d = sat_flag_q;
    visit = 1'b0;
    clear_sum = 1'b0;
    clear_all = 1'b0;
    // Arm the saturation test only from the fine phase's round FineMin on. A coarse code
    // reaches the clamp up to 5.3 steps ahead of its filtered threshold, which then votes
    // outward for up to five visits although the offset lies inside the range.
    sat_fail = satlast_v && satlast_new &&
               ((state_q == TrimAvg) || ((state_q == TrimFine) && (rounds_q >= FineMin)));

    if (state_q != TrimIdle) begin
      visit = 1'b1;
      timer_d = timer_q + 11'd1;
      slot_d = round_end ? 4'd0 : slot_q + 4'd1;
      if (round_end) rounds_d = rounds_q + 5'd1;
      if (sat_fail) begin
        for (int i = 0; i < NSlicers; i++) begin
          if (slot_q == 4'(i)) sat_flag_d[i] = 1'b1;
        end
      end
    end

    unique case (state_q)
      TrimIdle: begin
        // waits for start_i (below)
      end
      TrimCoarse: begin
        if (round_end && (rounds_q == CoarseRounds - 5'd1)) begin
          state_d = TrimFine;
          rounds_d = 5'd0;
        end
      end
      TrimFine: begin
        if (round_end && (rounds_q >= FineMin) && all_crossed) begin
          state_d = TrimAvg;
          rounds_d = 5'd0;
          clear_sum = 1'b1;
        end
      end
      TrimAvg: begin
        if (round_end && (rounds_q == AvgRounds)) begin
          // the mean of the applied codes over the last 32 rounds: the code dithers between
          // two neighbours so that the slicer reads 50% ones, and the mean of its codes is
          // the fraction between them. P5: rounding to a code comes later, once, in rx_levels
          state_d = TrimIdle;
          done_d = 1'b1;
        end
      end
      default: state_d = TrimIdle;
    endcase

    // failures end the trim where it stands
    if (state_q != TrimIdle) begin
      if (sat_fail || (timer_q == TimeoutLast)) begin
        if (!done_d) begin
          state_d = TrimIdle;
          fail_d = 1'b1;
          clear_sum = 1'b1;
        end
      end
    end

    if (start_i) begin
      state_d = TrimCoarse;
      timer_d = 11'd0;
      slot_d = 4'd0;
      rounds_d = 5'd0;
      done_d = 1'b0;
      fail_d = 1'b0;
      sat_flag_d = '0;
      clear_all = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TrimIdle;
      timer_q <= 11'd0;
      slot_q <= 4'd0;
      rounds_q <= 5'd0;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      sat_flag_q <= '0;
      satlast_q <= '0;
      lastsgn_q <= '0;
      for (int i = 0; i < NSlicers; i++) begin
        acc_q[i] <= Half;
        sum_q[i] <= '0;
        cross_q[i] <= 3'd0;
        code_q[i] <= 8'd0;
      end
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      slot_q <= slot_d;
      rounds_q <= rounds_d;
      done_q <= done_d;
      fail_q <= fail_d;
      sat_flag_q <= sat_flag_d;
      // the ring: a start clears it with slot 0 at place 0; each visit turns it one place
      for (int p = 0; p < NSlicers; p++) begin
        if (clear_all) begin
          acc_q[p] <= Half;
          satlast_q[p] <= 1'b0;
          cross_q[p] <= 3'd0;
          lastsgn_q[p] <= 1'b0;
        end else if (visit) begin
          if (p == NSlicers - 1) begin
            acc_q[p] <= acc_new;
            satlast_q[p] <= satlast_new;
            cross_q[p] <= cross_new;
            lastsgn_q[p] <= lastsgn_new;
          end else begin
            acc_q[p] <= acc_q[p+1];
            satlast_q[p] <= satlast_q[p+1];
            cross_q[p] <= cross_q[p+1];
            lastsgn_q[p] <= lastsgn_q[p+1];
          end
        end
      end
      for (int i = 0; i < NSlicers; i++) begin
        if (clear_all) code_q[i] <= 8'd0;
        else if (visit && (slot_q == 4'(i))) code_q[i] <= sm_new;
      end
      // the sums turn with the ring (the average adds at place 12); a trim ends on a round's
      // last visit, so the ring is home again and place i holds slicer i's trim, which it
      // holds until the next average or failure
      for (int p = 0; p < NSlicers; p++) begin
        if (clear_sum) sum_q[p] <= '0;
        else if (visit) begin
          if (p == NSlicers - 1) sum_q[p] <= (state_q == TrimAvg) ? sum_new : sum_q[0];
          else sum_q[p] <= sum_q[p+1];
        end
      end
    end
  end

  always_comb begin
    busy_o = (state_q != TrimIdle);
    done_o = done_q;
    fail_o = fail_q;
    sat_o = sat_flag_q;
    for (int i = 0; i < NSlicers; i++) begin
      code_o[8*i +: 8] = code_q[i];
      // Q8.8: the sum of 32 codes shifted by 8 - 5 is their mean
      trim_o[16*i +: 16] = 16'(sum_q[i]) <<< (TrimFracW - AvgShift);
    end
  end

endmodule
