// rx_cdr: baud-rate Mueller-Muller CDR filter; drives the bench clock's phase code.
//
// Architecture, "Logic" (rx_cdr), "Margin plan" (phase code) and design review R1, R3.
// Detector, on phase-0 symbols only (the error slicer's): for symbol n = 4m decided at the level
// under test k, with e_n the error slicer's decision against Lk (1: above),
//   z_n = sign(e_n) * (d_(n-1) - d_(n+1))
// with d the neighbours' levels 0..3 (d_(-1) is the previous word's symbol 31). A late sample
// sees the symbol before (d_(n-1)) more and the symbol after less, so z < 0: the phase code
// (a larger code samples later) moves down. S, the word's vote sum, is -24..24; only words whose
// error bits were decided at Lk itself (rx_levels' tag) vote.
// Filter, per word, in Q8.8 steps of 1/64 UI, with I = integ / 16 (Q8.8):
//   tracking:     phase <- phase + KpTrack * S + I        (|KpTrack * S| + |I| <= 1.25 steps,
//                                                          under Slew, so no clamp is needed)
//   acquisition:  phase <- phase + clamp(KpAcq * S, +-PropMax) + I, PropMax = Slew - IntegMax/16,
//                 so that a word's step stays within Slew (R3)
//   integ <- clamp(integ + Ki * S, +-IntegMax) (Q8.12; carries a frequency offset: 100 ppm is
//                                               0.205 steps a word), one word after the phase
//                                               takes S (its own register stage)
//   phase wraps over 256 steps: 250 ps, one quarter-rate period.
// hold_int_i holds the integrator (rx_train, while the boost search closes and opens the eye).
// phase_o is the phase's whole steps.
// Timing: S is an adder tree over the eight terms of rx_deser's registered word, and the phase
// takes it through one multi-operand add in the same wclk cycle (the acquisition clamp is
// chosen beside that add, from S alone); the integrator and the lock count take S from a
// register one word later.
// Latency (R1): rx_deser registers its word on wclk's rising edge (at most 2.25 words after the
// decision, demux and slicer counted) and the phase register takes the vote on the next rising
// edge: at most 3 words from decision to applied code (tb/tb_rx_cdr_latency.sv).
// Nothing moves the phase code faster than Slew a word (R3): the override (ovr_en_i) slews the
// phase toward ovr_phase_i by the shorter way round at most Slew a word, and reset holds it:
// the phase register has no reset. At power-up it is loaded with PhaseHome during the first
// words, while a fill register (no reset either) shifts in ones; once it is full, nothing but
// the loop or the override moves the phase, rst_ni included.
// Lock: over each LockWords words, lock_o = the votes were many (sum |S| >= LockMinAbs) and
// balanced (|sum S| * 2 <= sum |S|).

module rx_cdr (
  input  logic         clk_i,          // wclk
  input  logic         rst_ni,         // wclk-domain reset (the phase register ignores it)
  input  logic         en_i,           // the loop moves the phase
  input  logic         acq_i,          // acquisition gains
  input  logic         hold_int_i,     // the integral path holds its frequency
  input  logic [63:0]  lvl_i,          // rx_deser: levels 0..3, symbol j at [2j+1:2j]
  input  logic [1:0]   lvl_prev_i,     // rx_deser: the previous word's symbol 31
  input  logic [7:0]   err_i,          // rx_deser: error slicer on symbols 0, 4, ..., 28
  input  logic [1:0]   tag_lvl_i,      // rx_levels: the level under test of these error bits
  input  logic         tag_at_lvl_i,   // rx_levels: these error bits were decided at Lk
  input  logic         ovr_en_i,       // rx_regs: slew the phase to ovr_phase_i
  input  logic [7:0]   ovr_phase_i,
  output logic [7:0]   phase_o,        // to the bench: 1/64 UI a step
  output logic         lock_o,
  output logic signed [5:0] vote_o     // S of this word, for benches
);

  localparam int unsigned FracW = 8;                 // Q8.8 steps
  localparam int unsigned PhW = 16;                  // 8 bits of steps + 8 of fraction
  localparam int unsigned VoteW = 6;                 // S: -24..24
  // proportional gain, steps per vote unit (Q8.8): 1/4 in acquisition; 5/128 tracking, which
  // keeps the wander at 0.05 UI p-p in tb_rx_cdr's stand-in lane (0.06 UI allowed, R1).
  // Both as shifts: KpAcq = 2^6, KpTrack = 2^3 + 2^1 (10).
  localparam int unsigned KpAcqSh = 6;
  localparam int unsigned KpTrackSh1 = 3;
  localparam int unsigned KpTrackSh2 = 1;
  // integral gain, steps a word per vote unit, in 1/4096 (IntFracW): the integrator's finer
  // fraction lets the tracking gain stay small enough for a damped loop while it still holds
  // 100 ppm (0.205 steps a word, 839/4096). As shifts: KiAcq = 2^4 (1/256), KiTrack = 2^0.
  localparam int unsigned IntFracW = 12;
  localparam int unsigned KiAcqSh = 4;
  localparam int unsigned KiTrackSh = 0;
  // the integral path carries up to 0.31 steps a word (152 ppm): 100 ppm with half again to
  // spare, and no more, because a loop whose integrator winds further (while the eye is
  // closed, in the boost search) rotates the phase at that rate with its votes averaging to
  // zero and never comes back (met on the model: doc/failures.md, rx_cdr)
  localparam int unsigned IntW = 12;                 // +-IntegMax and the sign
  localparam logic signed [IntW:0] IntegMax = 13'sd1280;
  // slew: 2 steps a word, at least the 1.2 that tracking needs (architecture rx_cdr)
  localparam logic signed [PhW-1:0] Slew = 16'sd512;
  // the proportional path's share of the slew in acquisition: Slew less the integral path's
  // most (1280 / 16 = 80), 1.69 steps; KpAcq * S is linear up to |S| = AcqLin
  localparam logic signed [PhW-1:0] PropMax = 16'sd432;
  localparam logic signed [VoteW-1:0] AcqLin = 6'sd6;  // 6 * 64 = 384 <= PropMax < 7 * 64
  localparam logic [PhW-1:0] PhaseHome = '0;
  localparam logic [6:0] LockWords = 7'd127;        // 128 words a lock window
  localparam logic [11:0] LockMinAbs = 12'd64;      // at least half a vote unit a word
  localparam int unsigned LockRatioSh = 1;          // net vote under half (2^-1) of all votes

  // ---- detector ------------------------------------------------------------------------------
  // each phase-0 symbol's term, counted only when the symbol was decided at the level under
  // test; the eight terms are summed as a tree
  logic [1:0] d_before [8];    // level of symbol 4m - 1
  logic [1:0] d_after [8];     // level of symbol 4m + 1
  logic signed [2:0] term [8]; // sign(e) * (d_before - d_after), -3..3, or 0
  logic signed [VoteW-1:0] pair [4];
  logic signed [VoteW-1:0] quad [2];
  logic signed [VoteW-1:0] vote;

  always_comb begin
    for (int m = 0; m < 8; m++) begin
      d_before[m] = (m == 0) ? lvl_prev_i : lvl_i[2*(4*m-1) +: 2];
      d_after[m] = lvl_i[2*(4*m+1) +: 2];
      // above the level (e = 1): d_before - d_after; below: d_after - d_before
      if (tag_at_lvl_i && (lvl_i[8*m +: 2] == tag_lvl_i)) begin
        term[m] = err_i[m] ? $signed({1'b0, d_before[m]}) - $signed({1'b0, d_after[m]})
                           : $signed({1'b0, d_after[m]}) - $signed({1'b0, d_before[m]});
      end else begin
        term[m] = 3'sd0;
      end
    end
    for (int p = 0; p < 4; p++) pair[p] = VoteW'(term[2*p]) + VoteW'(term[2*p+1]);
    for (int q = 0; q < 2; q++) quad[q] = pair[2*q] + pair[2*q+1];
    vote = quad[0] + quad[1];
  end

  // ---- filter --------------------------------------------------------------------------------
  logic [PhW-1:0] phase_q, phase_d;
  logic [2:0] fill_q;
  logic signed [VoteW-1:0] vote_q;
  logic signed [IntW:0] integ_q, integ_d, integ_next;
  logic signed [PhW-1:0] integ_s, vote_s, prop_acq, to_target;
  logic [PhW-1:0] phase_track, phase_acq, phase_ovr;

  always_comb begin
    integ_s = PhW'(integ_q >>> (IntFracW - FracW));
    vote_s = PhW'(vote);
    // tracking: one add of four operands
    phase_track = phase_q + integ_s + (vote_s <<< KpTrackSh1) + (vote_s <<< KpTrackSh2);
    // acquisition: the clamp chosen from S beside the add
    if (vote > AcqLin) prop_acq = PropMax;
    else if (vote < -AcqLin) prop_acq = -PropMax;
    else prop_acq = vote_s <<< KpAcqSh;
    phase_acq = phase_q + integ_s + prop_acq;
    // the override: the shorter way round to its target, at most Slew a word
    to_target = $signed({ovr_phase_i, {FracW{1'b0}}} - phase_q);
    if (to_target > Slew) to_target = Slew;
    if (to_target < -Slew) to_target = -Slew;
    phase_ovr = phase_q + to_target;

    phase_d = phase_q;
    if (ovr_en_i) phase_d = phase_ovr;
    else if (en_i) phase_d = acq_i ? phase_acq : phase_track;

    // the integral path, from the registered vote
    integ_next = integ_q + ((IntW+1)'(vote_q) <<< (acq_i ? KiAcqSh : KiTrackSh));
    if (integ_next > IntegMax) integ_next = IntegMax;
    if (integ_next < -IntegMax) integ_next = -IntegMax;
    integ_d = integ_q;
    if (!ovr_en_i && en_i && !hold_int_i) integ_d = integ_next;
  end

  // the phase: no reset (R3); loaded with PhaseHome until the fill register is full
  always_ff @(posedge clk_i) begin
    fill_q <= {fill_q[1:0], 1'b1};
    if (fill_q[2]) phase_q <= phase_d;
    else phase_q <= PhaseHome;
  end

  // ---- lock ----------------------------------------------------------------------------------
  logic [6:0] win_q, win_d;
  logic signed [11:0] net_q, net_d;
  logic [11:0] abs_q, abs_d;
  logic lock_q, lock_d;
  logic [11:0] net_abs;
  logic [VoteW-1:0] vote_abs;

  always_comb begin
    win_d = win_q + 7'd1;
    net_d = net_q + 12'(vote_q);
    vote_abs = vote_q[VoteW-1] ? VoteW'(-vote_q) : VoteW'(vote_q);
    abs_d = abs_q + 12'(vote_abs);
    lock_d = lock_q;
    net_abs = net_d[11] ? 12'(-net_d) : 12'(net_d);
    if (win_q == LockWords) begin
      lock_d = (abs_d >= LockMinAbs) && (({1'b0, net_abs} <<< LockRatioSh) <= {1'b0, abs_d});
      win_d = 7'd0;
      net_d = 12'sd0;
      abs_d = 12'd0;
    end
    if (!en_i || ovr_en_i) lock_d = 1'b0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      vote_q <= '0;
      integ_q <= '0;
      win_q <= 7'd0;
      net_q <= 12'sd0;
      abs_q <= 12'd0;
      lock_q <= 1'b0;
    end else begin
      vote_q <= vote;
      integ_q <= integ_d;
      win_q <= win_d;
      net_q <= net_d;
      abs_q <= abs_d;
      lock_q <= lock_d;
    end
  end

  assign phase_o = phase_q[PhW-1:FracW];
  assign lock_o = lock_q;
  assign vote_o = vote;

endmodule
