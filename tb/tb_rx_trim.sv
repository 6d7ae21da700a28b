// tb_rx_trim: rx_trim against thirteen behavioural slicers.
// Run: iverilog -g2012 -I tb -o build/tb_rx_trim.vvp tb/tb_rx_trim.sv rtl/rx_trim.sv &&
//      vvp -n build/tb_rx_trim.vvp   (about 40 CPU s)
//
// Stand-in for the lane with zero=1: slicer i decides 1 when its input, noise alone, lies
// above its threshold in code steps, th_i + off_i. The code reaches the slicer's DAC CODE_LAT
// words after rx_trim sets it (architecture R1 and rx_deser's output register), and th_i is
// that code through the DAC's first-order code filter, updated once a word:
//   th_i += (code_i - th_i) * (1 - exp(-2 ns / tau_i))
// The data slicers run at one tau a case (24 and 48 ns, the range of the corners), the error
// slicer at ERR_TAU_NS (its faster DAC) or at the data slicers' tau. Offsets are hidden from
// rx_trim; noise is Gaussian, 2 mV rms over a 3 mV LSB. The trim range is +-TRIM_RANGE steps.
// Cases:
//   converge   offsets across the trim range, two slicers at its ends: done, every
//              |trim + offset| <= TOL_STEPS, each slicer's trim printed against its offset
//   noiseless  the same with no noise: every |trim + offset| <= 0.5 + TOL_STEPS
//   past_range one slicer 45 steps off (TrimMax is 40): fail, that slicer flagged, within
//              the time-out, codes held afterwards, no X
//   dead       one slicer's decisions alternate within each word, so its vote is always
//              zero: fail by the time-out (2048 words), not earlier, and stop
// Prints "tb_rx_trim: PASS" and ends with $finish, or "tb_rx_trim: FAIL ..." and ends through
// $fatal (a non-zero exit).

`timescale 1ns / 1ps

module tb_rx_trim;

  localparam int NSL = 13;
  localparam int CODE_LAT = 4;          // words from code to decision (R1, rx_deser's register)
  localparam real NOISE_STEPS = 0.667;  // 2 mV rms over a 3 mV LSB
  localparam real TOL_STEPS = 0.25;     // a quarter step: P5 leaves half a step for drift
  localparam int TIMEOUT_WORDS = 2048;  // rx_trim's time-out
  localparam real TRIM_RANGE = 39.5;    // TrimMax less half a step
  localparam real WORD_NS = 2.0;
  localparam real ERR_TAU_NS = 1.0;     // the error slicer's own DAC

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [103:0] raw = '0;        // slicer i's eight decisions at [8i+7:8i]
  logic [95:0] therm;
  logic [7:0] err;
  always_comb begin
    for (int n = 0; n < 8; n++) begin
      for (int k = 0; k < 4; k++)
        for (int t = 0; t < 3; t++) therm[3*(4*n+k) + t] = raw[8*(3*k+t) + n];
      err[n] = raw[8*12 + n];
    end
  end
  logic busy, done, fail;
  logic [12:0] sat;
  logic [103:0] code;
  logic [207:0] trim;

  rx_trim dut (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .therm_i(therm), .err_i(err),
    .busy_o(busy), .done_o(done), .fail_o(fail), .sat_o(sat), .code_o(code), .trim_o(trim)
  );

  always #1 clk = ~clk;   // one word every 2 ns (500 MHz)

  real off [NSL];
  real th [NSL];          // each DAC's filtered code, in steps
  real settle [NSL];      // 1 - exp(-WORD_NS / tau)
  real noise_sd;
  int  dead_slicer;       // -1: none
  int  failures = 0;
  int unsigned seed;
  logic signed [7:0] code_pipe [CODE_LAT][NSL];

  `include "tb_seeded_noise.svh"

  // the lane: decisions of this word against the filtered codes set CODE_LAT words ago
  always @(posedge clk) begin
    for (int i = 0; i < NSL; i++) begin
      for (int n = 0; n < 8; n++) begin
        if (i == dead_slicer) raw[8*i + n] <= n[0];
        else raw[8*i + n] <= (noise_sd * gauss() > th[i] + off[i]);
      end
      th[i] = th[i] + ($itor(code_pipe[CODE_LAT-1][i]) - th[i]) * settle[i];
    end
    for (int l = CODE_LAT - 1; l > 0; l--) for (int i = 0; i < NSL; i++) code_pipe[l][i] = code_pipe[l-1][i];
    // the code as the lane reads it: {s, m}
    for (int i = 0; i < NSL; i++)
      code_pipe[0][i] = code[8*i+7] ? -$signed({1'b0, code[8*i +: 7]})
                                    : $signed({1'b0, code[8*i +: 7]});
  end

  function automatic real trim_steps(input int i);
    logic signed [15:0] t;
    t = trim[16*i +: 16];
    return $itor(t) / 256.0;
  endfunction

  task automatic run_trim(output int words);
    words = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (busy && words < 4 * TIMEOUT_WORDS) begin
      @(negedge clk);
      words++;
    end
  endtask

  task automatic check(input bit cond, input string what);
    if (!cond) begin
      failures++;
      $display("tb_rx_trim: FAIL %s", what);
    end
  endtask

  function automatic real settle_of(input real tau_ns);
    return (tau_ns > 0.0) ? 1.0 - $exp(-WORD_NS / tau_ns) : 1.0;
  endfunction

  task automatic set_tau(input real tau_ns, input real err_tau_ns);
    for (int i = 0; i < NSL - 1; i++) settle[i] = settle_of(tau_ns);
    settle[NSL-1] = settle_of(err_tau_ns);
  endtask

  // uniform across the trim range, slicers 4 and 9 at its two ends
  task automatic draw_offsets(input real range);
    for (int i = 0; i < NSL; i++) off[i] = ((rnd() % 20001) / 10000.0 - 1.0) * range;
    off[4] = range;
    off[9] = -range;
  endtask

  task automatic case_converge(input string name, input real sd, input real tau_ns,
                               input real err_tau_ns);
    int words;
    real err, worst;
    seed = seed_of(name);
    noise_sd = sd;
    dead_slicer = -1;
    set_tau(tau_ns, err_tau_ns);
    draw_offsets(TRIM_RANGE);
    run_trim(words);
    check(done && !fail, $sformatf("%s: done=%0b fail=%0b", name, done, fail));
    worst = 0.0;
    for (int i = 0; i < NSL; i++) begin
      err = trim_steps(i) + off[i];
      $display("tb_rx_trim: %s: slicer %2d  offset %7.3f  trim %7.3f  error %6.3f steps", name,
               i, off[i], trim_steps(i), err);
      if (err < 0.0) err = -err;
      if (err > worst) worst = err;
    end
    $display("tb_rx_trim: %s: tau %.0f ns (error slicer %.0f ns): %0d words, worst |trim + offset| %.3f steps",
             name, tau_ns, err_tau_ns, words, worst);
    check(worst <= ((sd > 0.0) ? TOL_STEPS : 0.5 + TOL_STEPS),
          $sformatf("%s: worst error %.3f steps", name, worst));
    check(words < TIMEOUT_WORDS, $sformatf("%s: %0d words", name, words));
  endtask

  task automatic case_fail(input string name, input real tau_ns, input int bad,
                           input real bad_off, input bit dead, input int min_words);
    int words;
    logic [103:0] held;
    seed = seed_of(name);
    noise_sd = NOISE_STEPS;
    dead_slicer = dead ? bad : -1;
    set_tau(tau_ns, ERR_TAU_NS);
    draw_offsets(TRIM_RANGE);
    if (!dead) off[bad] = bad_off;
    run_trim(words);
    $display("tb_rx_trim: %s: tau %.0f ns: stopped after %0d words, fail=%0b sat=%013b", name,
             tau_ns, words, fail, sat);
    check(fail && !done, $sformatf("%s: fail=%0b done=%0b", name, fail, done));
    check(words <= TIMEOUT_WORDS, $sformatf("%s: %0d words, past the time-out", name, words));
    check(words >= min_words, $sformatf("%s: %0d words, before %0d", name, words, min_words));
    if (!dead) check(sat == (13'd1 << bad), $sformatf("%s: sat=%013b", name, sat));
    held = code;
    repeat (50) @(negedge clk);
    check(!busy && (code == held) && fail, $sformatf("%s: did not stay stopped", name));
    check((^{busy, done, fail, sat, code, trim} !== 1'bx),
          $sformatf("%s: X on an output: %b %b %b %b %h %h", name, busy, done, fail, sat, code, trim));
  endtask

  initial begin
    dead_slicer = -1;
    noise_sd = 0.0;
    for (int i = 0; i < NSL; i++) off[i] = 0.0;
    for (int i = 0; i < NSL; i++) th[i] = 0.0;
    set_tau(0.0, 0.0);
    for (int l = 0; l < CODE_LAT; l++) for (int i = 0; i < NSL; i++) code_pipe[l][i] = 8'sd0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check((^{busy, done, fail, sat, code, trim} !== 1'bx),
          $sformatf("X after reset: %b %b %b %b %h %h", busy, done, fail, sat, code, trim));
    case_converge("trim-converge-tau24", NOISE_STEPS, 24.0, ERR_TAU_NS);
    case_converge("trim-converge-tau48", NOISE_STEPS, 48.0, ERR_TAU_NS);
    case_converge("trim-converge-all-tau48", NOISE_STEPS, 48.0, 48.0);
    case_converge("trim-noiseless-tau48", 0.0, 48.0, ERR_TAU_NS);
    case_fail("trim-past-range", 48.0, 5, 45.0, 1'b0, 40);
    case_fail("trim-past-range-negative", 24.0, 12, -47.5, 1'b0, 40);
    case_fail("trim-dead-slicer", 48.0, 7, 0.0, 1'b1, TIMEOUT_WORDS - 1);
    case_converge("trim-converge-again-tau24", NOISE_STEPS, 24.0, ERR_TAU_NS);
    if (failures == 0) begin
      $display("tb_rx_trim: PASS");
      $finish;
    end else begin
      $fatal(1, "tb_rx_trim: FAIL %0d checks", failures);
    end
  end

endmodule
