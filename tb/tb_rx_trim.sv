// tb_rx_trim: rx_trim against thirteen behavioural slicers.
// Run: iverilog -g2012 -I tb -o build/tb_rx_trim.vvp tb/tb_rx_trim.sv rtl/rx_trim.sv &&
//      vvp -n build/tb_rx_trim.vvp   (about 15 CPU s)
//
// Stand-in for the lane with zero=1: slicer i decides 1 when its input, noise alone, lies
// above code * LSB + offset_i, i.e. when noise > code + off_i in code steps. The code reaches
// the slicer CODE_LAT words after rx_trim sets it (architecture R1 and rx_deser's output
// register: four words, demux and deser counted). Offsets are hidden from rx_trim; noise is
// Gaussian, 2 mV rms over a 3 mV LSB.
// Cases:
//   converge   offsets inside +-25 steps: done, every |trim + offset| <= TOL_STEPS
//   noiseless  the same with no noise: every |trim + offset| <= 0.5 + TOL_STEPS
//   past_range one slicer 45 steps off (the range is 40): fail, that slicer flagged, within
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
  real noise_sd;
  int  dead_slicer;       // -1: none
  int  failures = 0;
  int unsigned seed;
  logic signed [7:0] code_pipe [CODE_LAT][NSL];

  `include "tb_seeded_noise.svh"

  // the lane: decisions of this word from the codes set CODE_LAT words ago
  always @(posedge clk) begin
    for (int i = 0; i < NSL; i++) begin
      for (int n = 0; n < 8; n++) begin
        if (i == dead_slicer) raw[8*i + n] <= n[0];
        else raw[8*i + n] <= (noise_sd * gauss() > $itor(code_pipe[CODE_LAT-1][i]) + off[i]);
      end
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

  task automatic case_converge(input string name, input real sd);
    int words;
    real err, worst;
    seed = seed_of(name);
    noise_sd = sd;
    dead_slicer = -1;
    for (int i = 0; i < NSL; i++) off[i] = ((rnd() % 5001) / 100.0) - 25.0;
    run_trim(words);
    check(done && !fail, $sformatf("%s: done=%0b fail=%0b", name, done, fail));
    worst = 0.0;
    for (int i = 0; i < NSL; i++) begin
      err = trim_steps(i) + off[i];
      if (err < 0.0) err = -err;
      if (err > worst) worst = err;
    end
    $display("tb_rx_trim: %s: %0d words, worst |trim + offset| %.3f steps", name, words, worst);
    check(worst <= ((sd > 0.0) ? TOL_STEPS : 0.5 + TOL_STEPS),
          $sformatf("%s: worst error %.3f steps", name, worst));
    check(words < TIMEOUT_WORDS, $sformatf("%s: %0d words", name, words));
  endtask

  task automatic case_fail(input string name, input int bad, input real bad_off,
                           input bit dead, input int min_words);
    int words;
    logic [103:0] held;
    seed = seed_of(name);
    noise_sd = NOISE_STEPS;
    dead_slicer = dead ? bad : -1;
    for (int i = 0; i < NSL; i++) off[i] = ((rnd() % 2001) / 100.0) - 10.0;
    if (!dead) off[bad] = bad_off;
    run_trim(words);
    $display("tb_rx_trim: %s: stopped after %0d words, fail=%0b sat=%013b", name, words,
             fail, sat);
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
    for (int l = 0; l < CODE_LAT; l++) for (int i = 0; i < NSL; i++) code_pipe[l][i] = 8'sd0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check((^{busy, done, fail, sat, code, trim} !== 1'bx),
          $sformatf("X after reset: %b %b %b %b %h %h", busy, done, fail, sat, code, trim));
    case_converge("trim-converge", NOISE_STEPS);
    case_converge("trim-noiseless", 0.0);
    case_fail("trim-past-range", 5, 45.0, 1'b0, 40);
    case_fail("trim-past-range-negative", 12, -47.5, 1'b0, 40);
    case_fail("trim-dead-slicer", 7, 0.0, 1'b1, TIMEOUT_WORDS - 1);
    case_converge("trim-converge-again", NOISE_STEPS);
    if (failures == 0) begin
      $display("tb_rx_trim: PASS");
      $finish;
    end else begin
      $fatal(1, "tb_rx_trim: FAIL %0d checks", failures);
    end
  end

endmodule
