// rx_regs: the register block on refclk and its crossings to and from wclk (architecture,
// "Logic"; design review R2, R3; second review, cases 2 and 3).
//
// Clocks: the register port, en and the status run on refclk (clk_i), which never stops. wclk
// (clk_w_i) stops in idle. Every crossing survives a stopped wclk (R3):
//   levels to wclk     idle: two flip-flops (idle_w_o); its echo returns through two more
//   pulses to wclk     TRAIN, FULL, CLEAR and the wake after idle: one toggle each, two
//                      flip-flops on wclk, a one-cycle pulse on each change; a toggle waits in
//                      its flip-flop while wclk is stopped and lands once it runs again
//   words to wclk      the configuration (pattern, enables, overrides): a two-phase (toggle)
//                      req/ack handshake on a launch register that holds still until the ack
//   words to refclk    status, codes and counters: a snapshot on wclk, taken on request by the
//                      same handshake the other way, copied into refclk once acknowledged; the
//                      refclk side asks again at once, so the copy follows within a few cycles
// The wake pulse leaves one wclk cycle after the toggle is seen, so idle_w_o (two flip-flops)
// has fallen before it, also when wclk restarts with both changes waiting in their
// synchronisers; a consumer that holds on idle_w_o never misses the wake.
// Pulse echoes: wclk returns each pulse toggle in the snapshot three wclk cycles after it sees
// the toggle, so a snapshot that shows the echo shows what the pulse did (a consumer must act
// within one wclk cycle of its pulse: rx_prbs clears at once; rx_train must change its status
// within one cycle of wake_w_o). A pulse is sent only once the last one of its kind has echoed (two toggles in
// flight could cancel in the synchroniser): a request made meanwhile waits and is sent after it,
// and several such requests make one pulse. STATUS.busy is 1 until every write and pulse has
// landed and echoed.
//
// Modes: PAM4 (en = 1, the lane runs) and IDLE (en = 0: the lane's bias off, clk2g and wclk
// stopped). Entering idle clears the trained status at once on refclk (case 3), raises idle_w_o
// and drops en once wclk has echoed idle, or after DrainCycles refclk cycles if wclk is not
// running. Leaving idle raises en on the next refclk cycle and sends the wake pulse, which lands
// when wclk runs again (an idle and exit made before an earlier wake has echoed send a second
// wake after the first); rx_train then waits for the bias, reacquires the CDR, then the levels
// from the kept codes, then sets its status. status_o reads 8'h00 (StatusCleared) from the idle
// write until a snapshot taken after the wake shows rx_train's own status.
// Training: after reset rx_train trains in full by itself. CTRL.TRAIN retrains keeping boost and
// gain (case 2); CTRL.FULL trains in full, searching boost and gain again.
//
// Register map (byte addresses, 32-bit registers; reads answer on the cycle after reg_re_i;
// unlisted addresses read 0 and ignore writes; the RO copies from wclk (STATUS [7:0], [11],
// [12], CODE_*, SYM_*, ERR_*, BUBBLES) read 0 after reset and follow wclk within about ten
// refclk cycles, holding their last values while wclk is stopped):
//   0x00 ID         RO  32'h4B4D_5258 ("KMRX")
//   0x04 MODE       RW  [1:0] mode: 0 IDLE, 1 PAM4; reset 1 (PAM4). Other values are ignored.
//   0x08 CTRL       WO  write 1 to start: [0] TRAIN (retrain, boost and gain kept),
//                       [1] FULL (train, boost and gain searched), [2] CLEAR (symbol, error and
//                       bubble counts and the lost flag to zero). Reads 0.
//   0x0C STATUS     RO  [7:0] training status (as status_o: rx_train's, or 8'h00 when cleared);
//                       [8] idle (en = 0); [9] draining (idle written, en still 1);
//                       [10] waking (left idle, the lane's status not back yet);
//                       [11] checker locked; [12] checker lost lock (sticky until CLEAR);
//                       [13] busy (a write or pulse not yet landed in wclk); [16] en.
//                       Reset 32'h0001_0000.
//   0x10 PATTERN    RW  [1:0] pattern: 0 PRBS7Q, 1 PRBS13Q, 2 stress, 3 reserved (runs PRBS7Q);
//                       [4] checker enable; [5] generator enable. Reset 32'h0000_0010.
//   0x14 OVR_EN     RW  override enables: [0] boost, [1] gain, [2] all thirteen slicer codes,
//                       [3] phase (rx_cdr slews to OVR_PHASE). Reset 0.
//   0x18 OVR_BG     RW  [3:0] boost, [11:8] gain. Reset 0.
//   0x1C OVR_PHASE  RW  [7:0] phase code, 1/64 UI a step. Reset 0.
//   0x20 OVR_SM0    RW  slicers 0..3, slicer 4r+k in byte k: [8k+7] s, [8k+6:8k] m. Reset 0.
//   0x24 OVR_SM1    RW  slicers 4..7
//   0x28 OVR_SM2    RW  slicers 8..11
//   0x2C OVR_SM3    RW  slicer 12 in byte 0; [31:8] read 0
//   0x30 CODE_BG    RO  codes applied to the lane: [3:0] boost, [11:8] gain, [23:16] phase,
//                       [24] zero
//   0x34..0x40      RO  CODE_SM0..3: the applied slicer codes, laid out as OVR_SM0..3
//   0x44 SYM_LO     RO  symbols checked [31:0]; reading it holds SYM_HI, ERR_LO and ERR_HI
//   0x48 SYM_HI     RO  [15:0] symbols checked [47:32], as held by the last SYM_LO read
//   0x4C ERR_LO     RO  symbol errors [31:0], as held
//   0x50 ERR_HI     RO  [15:0] symbol errors [47:32], as held
//   0x54 BUBBLES    RO  non-thermometer codes since reset or CLEAR, saturating
module rx_regs (
  // refclk domain
  input  logic         clk_i,            // refclk, 500 MHz, free-running
  input  logic         rst_ni,           // asynchronous, active low; released on refclk here
  input  logic         reg_we_i,
  input  logic         reg_re_i,
  input  logic [7:0]   reg_addr_i,       // byte address, registers on 4-byte steps
  input  logic [31:0]  reg_wdata_i,
  output logic [31:0]  reg_rdata_o,      // the register read, from the cycle after reg_re_i
  output logic         en_o,             // the lane's enable: 0 in idle
  output logic [7:0]   status_o,         // training status; 8'h00 in idle and until the lane
                                         // reports after leaving idle (case 3)
  // wclk domain
  input  logic         clk_w_i,          // wclk (stops in idle)
  input  logic         rst_w_ni,         // wclk-domain reset (rx_deser's wrst_no)
  output logic         idle_w_o,         // level: mode is idle (lands before en drops)
  output logic         wake_w_o,         // pulse: the lane has left idle (lands once wclk runs)
  output logic         train_w_o,        // pulse: ordinary retraining, boost and gain kept
  output logic         full_w_o,         // pulse: full training, boost and gain searched
  output logic         clear_w_o,        // pulse: clear the counters and the lost flag
  output logic [1:0]   pattern_w_o,      // 0 PRBS7Q, 1 PRBS13Q, 2 stress
  output logic         gen_en_w_o,
  output logic         chk_en_w_o,
  output logic         ovr_b_en_w_o,     // override: boost code from ovr_b_w_o
  output logic [3:0]   ovr_b_w_o,
  output logic         ovr_g_en_w_o,     // override: gain code from ovr_g_w_o
  output logic [3:0]   ovr_g_w_o,
  output logic         ovr_sm_en_w_o,    // override: all thirteen slicer codes from ovr_s/ovr_m
  output logic [12:0]  ovr_s_w_o,
  output logic [90:0]  ovr_m_w_o,        // slicer i at [7i+6:7i]
  output logic         ovr_phase_en_w_o, // override: phase target (rx_cdr slews to it)
  output logic [7:0]   ovr_phase_w_o,
  input  logic [7:0]   status_w_i,       // rx_train's status
  input  logic [3:0]   b_w_i,            // the codes applied to the lane, for read-back
  input  logic [3:0]   g_w_i,
  input  logic         zero_w_i,
  input  logic [12:0]  s_w_i,
  input  logic [90:0]  m_w_i,
  input  logic [7:0]   phase_w_i,
  input  logic         locked_w_i,       // rx_prbs
  input  logic         lost_w_i,
  input  logic [47:0]  sym_cnt_w_i,
  input  logic [47:0]  err_cnt_w_i,
  input  logic [31:0]  bubble_cnt_w_i    // rx_deser
);
  localparam int unsigned Slicers = 13;      // slicers of the lane (interfaces, "The lane's pins")
  localparam int unsigned MBits   = 7;       // magnitude bits a slicer
  localparam logic [31:0] IdValue = 32'h4B4D_5258;   // "KMRX"
  localparam logic [1:0]  ModeIdle = 2'd0;
  localparam logic [1:0]  ModePam4 = 2'd1;
  localparam logic [7:0]  StatusCleared = 8'h00;     // status_o in idle and while waking
  localparam logic [5:0]  DrainCycles = 6'd32;       // refclk cycles to wait for wclk's idle echo
                                                     // (it takes about 6; 32 if wclk is stopped)
  // register addresses
  localparam logic [7:0] AddrId       = 8'h00;
  localparam logic [7:0] AddrMode     = 8'h04;
  localparam logic [7:0] AddrCtrl     = 8'h08;
  localparam logic [7:0] AddrStatus   = 8'h0C;
  localparam logic [7:0] AddrPattern  = 8'h10;
  localparam logic [7:0] AddrOvrEn    = 8'h14;
  localparam logic [7:0] AddrOvrBg    = 8'h18;
  localparam logic [7:0] AddrOvrPhase = 8'h1C;
  localparam logic [7:0] AddrOvrSm0   = 8'h20;
  localparam logic [7:0] AddrOvrSm1   = 8'h24;
  localparam logic [7:0] AddrOvrSm2   = 8'h28;
  localparam logic [7:0] AddrOvrSm3   = 8'h2C;
  localparam logic [7:0] AddrCodeBg   = 8'h30;
  localparam logic [7:0] AddrCodeSm0  = 8'h34;
  localparam logic [7:0] AddrCodeSm1  = 8'h38;
  localparam logic [7:0] AddrCodeSm2  = 8'h3C;
  localparam logic [7:0] AddrCodeSm3  = 8'h40;
  localparam logic [7:0] AddrSymLo    = 8'h44;
  localparam logic [7:0] AddrSymHi    = 8'h48;
  localparam logic [7:0] AddrErrLo    = 8'h4C;
  localparam logic [7:0] AddrErrHi    = 8'h50;
  localparam logic [7:0] AddrBubbles  = 8'h54;
  localparam int unsigned CtrlTrain = 0;
  localparam int unsigned CtrlFull  = 1;
  localparam int unsigned CtrlClear = 2;

  // ---- the configuration word carried to wclk -----------------------------------------------
  // {sm (slicer i in byte i: {s, m[6:0]}), phase, g, b, ovr_en {phase, slicer codes, gain,
  //  boost}, gen_en, chk_en, pattern}
  localparam int unsigned CfgW = Slicers * 8 + 8 + 4 + 4 + 4 + 1 + 1 + 2;
  // reset: no override, checker on (PRBS7Q), generator off
  localparam logic [CfgW-1:0] CfgReset = {{(Slicers*8){1'b0}}, 8'd0, 4'd0, 4'd0, 4'd0, 1'b0, 1'b1,
                                          2'd0};

  // ---- the snapshot carried to refclk -------------------------------------------------------
  // {echo {wake, clear, full, train}, status, b, g, zero, s, m, phase, locked, lost, syms, errs,
  //  bubbles}
  localparam int unsigned Tgls  = 4;         // toggles: {wake, clear, full, train}
  localparam int unsigned SnapW = Tgls + 8 + 4 + 4 + 1 + Slicers + Slicers * MBits + 8 + 1 + 1
                                  + 48 + 48 + 32;
  localparam int unsigned TglTrain = 0;
  localparam int unsigned TglFull  = 1;
  localparam int unsigned TglClear = 2;
  localparam int unsigned TglWake  = 3;
  localparam logic [3:0]  WakeBit  = 4'b1000;

  // ============================================================================ refclk domain
  logic [1:0] rrst_q;
  logic       rrst_n;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rrst_q <= 2'b00;
    else         rrst_q <= {rrst_q[0], 1'b1};
  end
  assign rrst_n = rrst_q[1];

  typedef enum logic [1:0] { StRun = 2'd0, StDrain = 2'd1, StIdle = 2'd2 } mode_st_e;

  logic [1:0]   mode_q, mode_d;
  mode_st_e     st_q, st_d;
  logic [5:0]   drain_q, drain_d;
  logic         en_q, en_d;
  logic         idle_req_q, idle_req_d;     // level to wclk
  logic         wake_pend_q, wake_pend_d;
  // the registers as written
  logic [Slicers*8-1:0] sm_q, sm_d;
  logic [7:0]   phase_q, phase_d;
  logic [3:0]   g_q, g_d, b_q, b_d, ovr_en_q, ovr_en_d;
  logic         gen_en_q, gen_en_d, chk_en_q, chk_en_d;
  logic [1:0]   pattern_q, pattern_d;
  logic [CfgW-1:0] cfg;
  logic [CfgW-1:0] launch_q, launch_d;      // what wclk captures: still from req to ack
  logic         cfg_dirty_q, cfg_dirty_d;
  logic         cfg_req_q, cfg_req_d;
  logic [Tgls-1:0] tgl_q, tgl_d;            // pulse toggles to wclk
  logic [Tgls-1:0] owe_q, owe_d;            // pulses requested, not yet sent
  logic         snap_req_q, snap_req_d;
  logic [SnapW-1:0] copy_q, copy_d;         // the last snapshot, in refclk
  logic [15:0]  sym_hi_q, sym_hi_d, err_hi_q, err_hi_d;
  logic [31:0]  err_lo_q, err_lo_d;
  logic [31:0]  rdata_q, rdata_d;

  // synchronisers into refclk (from wclk-domain flip-flops)
  logic [1:0] cfg_ack_sync_q, snap_ack_sync_q, idle_ack_sync_q;
  logic       cfg_ack_w_q, snap_ack_w_q;
  logic [1:0] idle_sync_q;               // wclk side: idle, two flip-flops
  logic [SnapW-1:0] snap_w_q;
  always_ff @(posedge clk_i or negedge rrst_n) begin
    if (!rrst_n) begin
      cfg_ack_sync_q  <= 2'b00;
      snap_ack_sync_q <= 2'b00;
      idle_ack_sync_q <= 2'b00;
    end else begin
      cfg_ack_sync_q  <= {cfg_ack_sync_q[0], cfg_ack_w_q};
      snap_ack_sync_q <= {snap_ack_sync_q[0], snap_ack_w_q};
      idle_ack_sync_q <= {idle_ack_sync_q[0], idle_sync_q[1]};
    end
  end
  logic cfg_ack, snap_ack, idle_ack;
  assign cfg_ack  = cfg_ack_sync_q[1];
  assign snap_ack = snap_ack_sync_q[1];
  assign idle_ack = idle_ack_sync_q[1];

  // the snapshot's fields, as copied
  logic [Tgls-1:0] c_echo;
  logic [7:0]      c_status, c_phase;
  logic [3:0]      c_b, c_g;
  logic            c_zero, c_locked, c_lost;
  logic [12:0]     c_s;
  logic [90:0]     c_m;
  logic [47:0]     c_syms, c_errs;
  logic [31:0]     c_bubbles;
  assign {c_echo, c_status, c_b, c_g, c_zero, c_s, c_m, c_phase, c_locked, c_lost, c_syms, c_errs,
          c_bubbles} = copy_q;
  assign cfg = {sm_q, phase_q, g_q, b_q, ovr_en_q, gen_en_q, chk_en_q, pattern_q};

  logic [Tgls-1:0] pending;                 // pulses sent and not yet echoed
  assign pending = tgl_q ^ c_echo;
  logic [Tgls-1:0] send;                    // pulses toggled now
  assign send = owe_q & ~pending;
  logic leave_idle;                         // PAM4 written in drain or idle: the wake to send
  assign leave_idle = (st_q == StDrain || st_q == StIdle) && mode_q == ModePam4;

  logic wr_mode, wr_ctrl, wr_pattern, wr_ovr_en, wr_ovr_bg, wr_ovr_phase;
  logic [3:0] wr_ovr_sm;
  assign wr_mode      = reg_we_i && reg_addr_i == AddrMode;
  assign wr_ctrl      = reg_we_i && reg_addr_i == AddrCtrl;
  assign wr_pattern   = reg_we_i && reg_addr_i == AddrPattern;
  assign wr_ovr_en    = reg_we_i && reg_addr_i == AddrOvrEn;
  assign wr_ovr_bg    = reg_we_i && reg_addr_i == AddrOvrBg;
  assign wr_ovr_phase = reg_we_i && reg_addr_i == AddrOvrPhase;
  assign wr_ovr_sm    = {reg_we_i && reg_addr_i == AddrOvrSm3,
                         reg_we_i && reg_addr_i == AddrOvrSm2,
                         reg_we_i && reg_addr_i == AddrOvrSm1,
                         reg_we_i && reg_addr_i == AddrOvrSm0};
  logic [Tgls-1:0] ctrl_req;                // pulses requested by this cycle's CTRL write
  assign ctrl_req = wr_ctrl ? {1'b0, reg_wdata_i[CtrlClear], reg_wdata_i[CtrlFull],
                               reg_wdata_i[CtrlTrain]} : '0;
  logic wr_cfg;          // a write to a register carried in the configuration word
  assign wr_cfg = wr_pattern || wr_ovr_en || wr_ovr_bg || wr_ovr_phase || (|wr_ovr_sm);

  // registers, mode sequence, handshakes
  always_comb begin
    mode_d      = mode_q;
    sm_d        = sm_q;
    phase_d     = phase_q;
    g_d         = g_q;
    b_d         = b_q;
    ovr_en_d    = ovr_en_q;
    gen_en_d    = gen_en_q;
    chk_en_d    = chk_en_q;
    pattern_d   = pattern_q;
    tgl_d       = tgl_q ^ send;
    st_d        = st_q;
    drain_d     = drain_q;
    en_d        = en_q;
    idle_req_d  = idle_req_q;
    wake_pend_d = wake_pend_q;
    launch_d    = launch_q;
    cfg_dirty_d = cfg_dirty_q;
    cfg_req_d   = cfg_req_q;
    snap_req_d  = snap_req_q;
    copy_d      = copy_q;

    // writes
    if (wr_mode && (reg_wdata_i[1:0] == ModeIdle || reg_wdata_i[1:0] == ModePam4)) begin
      mode_d = reg_wdata_i[1:0];
    end
    // pulse requests wait in owe_q; a toggle is sent only when the last one has echoed (two
    // toggles in flight could cancel in the synchroniser), so requests made meanwhile make
    // one more pulse, never none
    owe_d = (owe_q & ~send) | ctrl_req | (leave_idle ? WakeBit : '0);
    if (wr_pattern) begin
      pattern_d = reg_wdata_i[1:0];
      chk_en_d  = reg_wdata_i[4];
      gen_en_d  = reg_wdata_i[5];
    end
    if (wr_ovr_en)    ovr_en_d = reg_wdata_i[3:0];
    if (wr_ovr_bg) begin
      b_d = reg_wdata_i[3:0];
      g_d = reg_wdata_i[11:8];
    end
    if (wr_ovr_phase) phase_d = reg_wdata_i[7:0];
    for (int unsigned r = 0; r < 4; r++) begin
      for (int unsigned k = 0; k < 4; k++) begin
        if (wr_ovr_sm[r] && 4 * r + k < Slicers) sm_d[8*(4*r+k) +: 8] = reg_wdata_i[8*k +: 8];
      end
    end
    if (wr_cfg) cfg_dirty_d = 1'b1;

    // configuration to wclk: launch when the last one is acknowledged
    if (cfg_dirty_q && cfg_ack == cfg_req_q) begin
      launch_d    = cfg;
      cfg_req_d   = ~cfg_req_q;
      cfg_dirty_d = wr_cfg;   // a write in this cycle is launched next time
    end

    // snapshot from wclk: copy when acknowledged, then ask again
    if (snap_ack == snap_req_q) begin
      copy_d     = snap_w_q;
      snap_req_d = ~snap_req_q;
    end

    // waking ends when the wake pulse has landed and echoed (a new exit below restarts it)
    if (wake_pend_q && !owe_q[TglWake] && !pending[TglWake]) wake_pend_d = 1'b0;

    // idle sequence (case 3)
    unique case (st_q)
      StRun: begin
        if (mode_q == ModeIdle) begin
          st_d       = StDrain;
          idle_req_d = 1'b1;
          drain_d    = '0;
        end
      end
      StDrain: begin
        drain_d = drain_q + 6'd1;
        if (mode_q == ModePam4) begin
          st_d        = StRun;
          idle_req_d  = 1'b0;
          wake_pend_d = 1'b1;
        end else if (idle_ack || drain_q == DrainCycles) begin
          st_d = StIdle;
          en_d = 1'b0;
        end
      end
      StIdle: begin
        if (mode_q == ModePam4) begin
          st_d        = StRun;
          en_d        = 1'b1;
          idle_req_d  = 1'b0;
          wake_pend_d = 1'b1;
        end
      end
      default: begin
        st_d = StRun;
        en_d = 1'b1;
      end
    endcase
  end

  // read
  logic [31:0] status_word;
  logic        busy;
  assign busy = cfg_dirty_q || (cfg_ack != cfg_req_q) || (|pending) || (|owe_q);
  assign status_word = {15'd0, en_q, 2'b00, busy, c_lost, c_locked, wake_pend_q,
                        st_q == StDrain, st_q == StIdle, status_o};

  function automatic logic [31:0] sm_reg(input logic [Slicers*8-1:0] sm, input int unsigned r);
    logic [31:0] v;
    v = '0;
    for (int unsigned k = 0; k < 4; k++) begin
      if (4 * r + k < Slicers) v[8*k +: 8] = sm[8*(4*r+k) +: 8];
    end
    return v;
  endfunction
  logic [Slicers*8-1:0] code_sm;
  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      code_sm[8*i +: 8] = {c_s[i], c_m[MBits*i +: MBits]};
    end
  end

  always_comb begin
    rdata_d  = rdata_q;
    sym_hi_d = sym_hi_q;
    err_lo_d = err_lo_q;
    err_hi_d = err_hi_q;
    if (reg_re_i) begin
      unique case (reg_addr_i)
        AddrId:       rdata_d = IdValue;
        AddrMode:     rdata_d = {30'd0, mode_q};
        AddrCtrl:     rdata_d = '0;
        AddrStatus:   rdata_d = status_word;
        AddrPattern:  rdata_d = {26'd0, gen_en_q, chk_en_q, 2'b00, pattern_q};
        AddrOvrEn:    rdata_d = {28'd0, ovr_en_q};
        AddrOvrBg:    rdata_d = {20'd0, g_q, 4'd0, b_q};
        AddrOvrPhase: rdata_d = {24'd0, phase_q};
        AddrOvrSm0:   rdata_d = sm_reg(sm_q, 0);
        AddrOvrSm1:   rdata_d = sm_reg(sm_q, 1);
        AddrOvrSm2:   rdata_d = sm_reg(sm_q, 2);
        AddrOvrSm3:   rdata_d = sm_reg(sm_q, 3);
        AddrCodeBg:   rdata_d = {7'd0, c_zero, c_phase, 4'd0, c_g, 4'd0, c_b};
        AddrCodeSm0:  rdata_d = sm_reg(code_sm, 0);
        AddrCodeSm1:  rdata_d = sm_reg(code_sm, 1);
        AddrCodeSm2:  rdata_d = sm_reg(code_sm, 2);
        AddrCodeSm3:  rdata_d = sm_reg(code_sm, 3);
        AddrSymLo: begin
          rdata_d  = c_syms[31:0];
          sym_hi_d = c_syms[47:32];
          err_lo_d = c_errs[31:0];
          err_hi_d = c_errs[47:32];
        end
        AddrSymHi:    rdata_d = {16'd0, sym_hi_q};
        AddrErrLo:    rdata_d = err_lo_q;
        AddrErrHi:    rdata_d = {16'd0, err_hi_q};
        AddrBubbles:  rdata_d = c_bubbles;
        default:      rdata_d = '0;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rrst_n) begin
    if (!rrst_n) begin
      mode_q      <= ModePam4;
      {sm_q, phase_q, g_q, b_q, ovr_en_q, gen_en_q, chk_en_q, pattern_q} <= CfgReset;
      tgl_q       <= '0;
      owe_q       <= '0;
      st_q        <= StRun;
      drain_q     <= '0;
      en_q        <= 1'b1;
      idle_req_q  <= 1'b0;
      wake_pend_q <= 1'b0;
      launch_q    <= CfgReset;
      cfg_dirty_q <= 1'b0;
      cfg_req_q   <= 1'b0;
      snap_req_q  <= 1'b0;
      copy_q      <= '0;
      sym_hi_q    <= '0;
      err_lo_q    <= '0;
      err_hi_q    <= '0;
      rdata_q     <= '0;
    end else begin
      mode_q      <= mode_d;
      {sm_q, phase_q, g_q, b_q, ovr_en_q, gen_en_q, chk_en_q, pattern_q}
                  <= {sm_d, phase_d, g_d, b_d, ovr_en_d, gen_en_d, chk_en_d, pattern_d};
      tgl_q       <= tgl_d;
      owe_q       <= owe_d;
      st_q        <= st_d;
      drain_q     <= drain_d;
      en_q        <= en_d;
      idle_req_q  <= idle_req_d;
      wake_pend_q <= wake_pend_d;
      launch_q    <= launch_d;
      cfg_dirty_q <= cfg_dirty_d;
      cfg_req_q   <= cfg_req_d;
      snap_req_q  <= snap_req_d;
      copy_q      <= copy_d;
      sym_hi_q    <= sym_hi_d;
      err_lo_q    <= err_lo_d;
      err_hi_q    <= err_hi_d;
      rdata_q     <= rdata_d;
    end
  end

  assign reg_rdata_o = rdata_q;
  assign en_o        = en_q;
  assign status_o    = (mode_q != ModePam4 || st_q != StRun || wake_pend_q) ? StatusCleared
                                                                          : c_status;

  // ============================================================================== wclk domain
  logic [1:0]      cfg_req_sync_q, snap_req_sync_q;
  logic [1:0]      tgl_sync_q [Tgls];
  logic [Tgls-1:0] tgl_seen_q, echo1_q, echo2_q, echo3_q;
  logic            wake_q;               // the wake pulse, one wclk cycle after it is seen
  logic [CfgW-1:0]  cfg_w_q, cfg_w_d;
  logic [SnapW-1:0] snap_w_d;
  logic            cfg_ack_w_d, snap_ack_w_d;
  logic [Tgls-1:0] tgl_now;

  always_comb begin
    for (int unsigned t = 0; t < Tgls; t++) tgl_now[t] = tgl_sync_q[t][1];
  end
  logic [Tgls-1:0] pulse;                // a toggle's change, for one wclk cycle
  assign pulse = tgl_now ^ tgl_seen_q;

  always_comb begin
    cfg_w_d      = cfg_w_q;
    cfg_ack_w_d  = cfg_ack_w_q;
    snap_w_d     = snap_w_q;
    snap_ack_w_d = snap_ack_w_q;
    if (cfg_req_sync_q[1] != cfg_ack_w_q) begin
      cfg_w_d     = launch_q;      // still since the request: refclk waits for the ack
      cfg_ack_w_d = cfg_req_sync_q[1];
    end
    if (snap_req_sync_q[1] != snap_ack_w_q) begin
      // fields in declaration order
      snap_w_d = {echo3_q, status_w_i, b_w_i, g_w_i, zero_w_i, s_w_i, m_w_i, phase_w_i,
                  locked_w_i, lost_w_i, sym_cnt_w_i, err_cnt_w_i, bubble_cnt_w_i};
      snap_ack_w_d = snap_req_sync_q[1];
    end
  end

  always_ff @(posedge clk_w_i or negedge rst_w_ni) begin
    if (!rst_w_ni) begin
      cfg_req_sync_q  <= 2'b00;
      snap_req_sync_q <= 2'b00;
      idle_sync_q     <= 2'b00;
      for (int unsigned t = 0; t < Tgls; t++) tgl_sync_q[t] <= 2'b00;
      tgl_seen_q      <= '0;
      echo1_q         <= '0;
      echo2_q         <= '0;
      echo3_q         <= '0;
      wake_q          <= 1'b0;
      cfg_w_q         <= CfgReset;
      cfg_ack_w_q     <= 1'b0;
      snap_w_q        <= '0;
      snap_ack_w_q    <= 1'b0;
    end else begin
      cfg_req_sync_q  <= {cfg_req_sync_q[0], cfg_req_q};
      snap_req_sync_q <= {snap_req_sync_q[0], snap_req_q};
      idle_sync_q     <= {idle_sync_q[0], idle_req_q};
      for (int unsigned t = 0; t < Tgls; t++) tgl_sync_q[t] <= {tgl_sync_q[t][0], tgl_q[t]};
      tgl_seen_q      <= tgl_now;
      echo1_q         <= tgl_seen_q;
      echo2_q         <= echo1_q;
      echo3_q         <= echo2_q;
      wake_q          <= pulse[TglWake];
      cfg_w_q         <= cfg_w_d;
      cfg_ack_w_q     <= cfg_ack_w_d;
      snap_w_q        <= snap_w_d;
      snap_ack_w_q    <= snap_ack_w_d;
    end
  end


  assign idle_w_o         = idle_sync_q[1];
  assign wake_w_o         = wake_q;
  assign train_w_o        = pulse[TglTrain];
  assign full_w_o         = pulse[TglFull];
  assign clear_w_o        = pulse[TglClear];
  logic [Slicers*8-1:0] w_sm;
  logic [3:0]           w_ovr_en;
  assign {w_sm, ovr_phase_w_o, ovr_g_w_o, ovr_b_w_o, w_ovr_en, gen_en_w_o, chk_en_w_o,
          pattern_w_o} = cfg_w_q;
  assign ovr_b_en_w_o     = w_ovr_en[0];
  assign ovr_g_en_w_o     = w_ovr_en[1];
  assign ovr_sm_en_w_o    = w_ovr_en[2];
  assign ovr_phase_en_w_o = w_ovr_en[3];
  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      ovr_s_w_o[i]                = w_sm[8*i+7];
      ovr_m_w_o[MBits*i +: MBits] = w_sm[8*i +: MBits];
    end
  end
endmodule
