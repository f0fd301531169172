// Link bring-up and retraining for one die, as a transmit and a receive state machine.
// The transmit side runs on its own counts: the mid-level hold with the forwarded clock stopped,
// alignment words, a first training burst, then mission with periodic retraining bursts, each
// burst framed by start and end marker pairs and followed by guard words of PRBS. The receive side
// waits for 1 us of quiet clock, calibrates (or keeps its codes), waits for the clock, aligns each
// lane on the alignment word, trains on the first burst and then follows the far transmitter's
// markers. Every receive state that waits for the far die has a time-out register, and a time-out
// parks it in a fault state.
module sequencer #(
  parameter int LANES = 16,
  parameter int TIME_BITS = 16,
  parameter int PERIOD_BITS = 20
) (
  input  logic              clk,
  input  logic              rst_n,

  // configuration
  input  logic [TIME_BITS-1:0] hold_cycles,
  input  logic [TIME_BITS-1:0] align_cycles,
  input  logic [TIME_BITS-1:0] train_cycles,
  input  logic [TIME_BITS-1:0] burst_length,
  input  logic [PERIOD_BITS-1:0] burst_period,
  input  logic [TIME_BITS-1:0] quiet_timeout,
  input  logic [TIME_BITS-1:0] cal_timeout,
  input  logic [TIME_BITS-1:0] clock_timeout,
  input  logic [TIME_BITS-1:0] align_timeout,
  input  logic [TIME_BITS-1:0] train_timeout,
  input  logic [TIME_BITS-1:0] burst_timeout,
  input  logic              burst_enable,
  input  logic              keep_codes,
  input  logic              restart,
  input  logic              retrain,

  // transmit
  output logic [2:0]        tx_select,
  output logic              tx_ready,
  output logic              tx_hold,
  output logic              tx_clock_run,

  // calibration
  input  logic              clock_present,
  input  logic              cal_done,
  output logic              cal_start,
  output logic              force_coarse,
  output logic              clock_enable,

  // receive
  output logic              rx_run,
  input  logic              word_valid,
  input  logic [LANES-1:0]  align_match,
  input  logic              start_pair,
  input  logic              end_pair,
  input  logic              locked_all,
  input  logic              errors_any,
  output logic [LANES-1:0]  slip,
  output logic [LANES-1:0]  aligned,
  output logic              payload,
  output logic              track,
  output logic              count_errors,

  // status
  output logic              present,
  output logic              link_up,
  output logic [3:0]        tx_state_code,
  output logic [3:0]        rx_state_code,
  output logic [5:0]        timeouts,
  output logic              clock_lost,
  output logic              clock_in_cal
);
  localparam int QuietCycles = 500;
  localparam int GuardWords = 8;
  localparam int SlipWait = 4;

  localparam logic [2:0] SendZero = 3'd0, SendAlign = 3'd1, SendStart0 = 3'd2, SendStart1 = 3'd3,
                         SendEnd0 = 3'd4, SendEnd1 = 3'd5, SendPrbs = 3'd6, SendPayload = 3'd7;

  typedef enum logic [3:0] {
    T_HOLD, T_ALIGN, T_START0, T_START1, T_PRBS, T_END0, T_END1, T_GUARD, T_MISSION
  } tx_state_t;

  typedef enum logic [3:0] {
    R_QUIET, R_CAL, R_CLOCK, R_ALIGN, R_TRAIN, R_TRAIN_BURST, R_GUARD, R_MISSION, R_BURST, R_FAULT
  } rx_state_t;

  tx_state_t tx_state, tx_next;
  rx_state_t rx_state, rx_next;
  logic [TIME_BITS-1:0]   tx_timer, rx_timer, tx_limit, rx_limit;
  logic [PERIOD_BITS-1:0] burst_timer;
  logic        tx_elapsed, rx_expired;
  logic [8:0]  quiet_count;
  logic [1:0]  present_sync;
  logic        first_burst, retrain_pending, burst_due;
  logic        restart_all, lost;
  logic        tx_up, rx_up, burst_clean;
  logic [3:0]  guard_count;
  logic [1:0]  burst_words;
  logic [2:0]  slip_wait [LANES];
  logic [5:0]  timeout_hit;

  // R_ALIGN to R_BURST, the states that need the far clock
  function automatic logic linked(input rx_state_t state);
    return state == R_ALIGN || state == R_TRAIN || state == R_TRAIN_BURST || state == R_GUARD
           || state == R_MISSION || state == R_BURST;
  endfunction

  function automatic logic in_burst(input rx_state_t state);
    return state == R_TRAIN_BURST || state == R_BURST;
  endfunction

  // presence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) present_sync <= 2'b11;
    else present_sync <= {present_sync[0], clock_present};
  assign present = present_sync[1];

  // The clock can only vanish in these states if the far die was reset, so both sides start again
  // from the hold. Our stopped clock then lets the far receiver find 1 us of quiet and calibrate.
  assign lost = !present && linked(rx_state);
  assign restart_all = restart || lost;

  // transmit
  // Timers start at 1 on entry, so a state lasts as many cycles as its register says, and at least
  // one. One comparator serves each state machine.
  always_comb
    case (tx_state)
      T_HOLD:  tx_limit = hold_cycles;
      T_ALIGN: tx_limit = align_cycles;
      T_PRBS:  tx_limit = first_burst ? train_cycles : burst_length;
      T_GUARD: tx_limit = TIME_BITS'(GuardWords);
      default: tx_limit = '0;
    endcase
  assign tx_elapsed = tx_timer >= tx_limit;
  assign burst_due = retrain_pending || (burst_enable && burst_timer >= burst_period);

  always_comb begin
    tx_next = tx_state;
    case (tx_state)
      T_HOLD:    if (tx_elapsed) tx_next = T_ALIGN;
      T_ALIGN:   if (tx_elapsed) tx_next = T_START0;
      T_START0:  tx_next = T_START1;
      T_START1:  tx_next = T_PRBS;
      T_PRBS:    if (tx_elapsed) tx_next = T_END0;
      T_END0:    tx_next = T_END1;
      T_END1:    tx_next = T_GUARD;
      T_GUARD:   if (tx_elapsed) tx_next = T_MISSION;
      T_MISSION: if (burst_due) tx_next = T_START0;
      default:   tx_next = T_HOLD;
    endcase
    if (restart_all) tx_next = T_HOLD;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_state <= T_HOLD;
      tx_timer <= 1;
      burst_timer <= 1;
      first_burst <= 1'b1;
      retrain_pending <= 1'b0;
      tx_up <= 1'b0;
      tx_select <= SendZero;
      tx_ready <= 1'b0;
      tx_hold <= 1'b1;
      tx_clock_run <= 1'b0;
    end else begin
      tx_state <= tx_next;
      tx_timer <= (tx_next != tx_state) ? TIME_BITS'(1)
                : (&tx_timer) ? tx_timer : tx_timer + 1'b1;
      burst_timer <= (tx_next == T_START0 && tx_state != T_START0) ? PERIOD_BITS'(1)
                   : (&burst_timer) ? burst_timer : burst_timer + 1'b1;
      if (restart_all) first_burst <= 1'b1;
      else if (tx_state == T_END1) first_burst <= 1'b0;
      if (restart_all || tx_next == T_START0) retrain_pending <= 1'b0;
      else if (retrain) retrain_pending <= 1'b1;
      if (restart_all) tx_up <= 1'b0;
      else if (tx_next == T_MISSION) tx_up <= 1'b1;
      case (tx_next)
        T_HOLD:    tx_select <= SendZero;
        T_ALIGN:   tx_select <= SendAlign;
        T_START0:  tx_select <= SendStart0;
        T_START1:  tx_select <= SendStart1;
        T_END0:    tx_select <= SendEnd0;
        T_END1:    tx_select <= SendEnd1;
        T_MISSION: tx_select <= SendPayload;
        default:   tx_select <= SendPrbs;
      endcase
      tx_ready <= (tx_next == T_MISSION);
      tx_hold <= (tx_next == T_HOLD);
      tx_clock_run <= (tx_next != T_HOLD);
    end

  // receive
  always_comb
    case (rx_state)
      R_QUIET:       rx_limit = quiet_timeout;
      R_CAL:         rx_limit = cal_timeout;
      R_CLOCK:       rx_limit = clock_timeout;
      R_ALIGN:       rx_limit = align_timeout;
      R_TRAIN:       rx_limit = train_timeout;
      R_TRAIN_BURST: rx_limit = train_timeout;
      default:       rx_limit = burst_timeout;
    endcase
  assign rx_expired = rx_timer >= rx_limit;

  always_comb begin
    rx_next = rx_state;
    timeout_hit = '0;
    case (rx_state)
      // With keep_codes the search is skipped and the channels keep the codes they hold.
      R_QUIET:
        if (quiet_count == 9'(QuietCycles - 1) && !present) begin
          if (keep_codes) rx_next = R_CLOCK;
          else rx_next = R_CAL;
        end
        else if (rx_expired) timeout_hit[0] = 1'b1;
      // done is still high from any earlier search in the first cycles after the start pulse
      R_CAL:
        if (cal_done && rx_timer >= TIME_BITS'(3)) rx_next = R_CLOCK;
        else if (rx_expired) timeout_hit[1] = 1'b1;
      R_CLOCK:
        if (present) rx_next = R_ALIGN;
        else if (rx_expired) timeout_hit[2] = 1'b1;
      R_ALIGN:
        if (&aligned) rx_next = R_TRAIN;
        else if (rx_expired) timeout_hit[3] = 1'b1;
      R_TRAIN:
        if (word_valid && start_pair) rx_next = R_TRAIN_BURST;
        else if (rx_expired) timeout_hit[4] = 1'b1;
      R_TRAIN_BURST:
        if (word_valid && end_pair) begin
          if (locked_all && burst_clean) rx_next = R_GUARD;
          else rx_next = R_TRAIN;
        end
        else if (rx_expired) timeout_hit[4] = 1'b1;
      R_GUARD:
        if (word_valid && guard_count == 4'(GuardWords - 1)) rx_next = R_MISSION;
        else if (rx_expired) timeout_hit[5] = 1'b1;
      R_MISSION:
        if (word_valid && start_pair) rx_next = R_BURST;
      R_BURST:
        if (word_valid && end_pair) rx_next = R_GUARD;
        else if (rx_expired) timeout_hit[5] = 1'b1;
      R_FAULT: ;
      default: rx_next = R_QUIET;
    endcase
    if (|timeout_hit) rx_next = R_FAULT;
    if (restart_all) rx_next = R_QUIET;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rx_state <= R_QUIET;
      rx_timer <= 1;
      quiet_count <= '0;
      guard_count <= '0;
      burst_words <= '0;
      burst_clean <= 1'b0;
      rx_up <= 1'b0;
      cal_start <= 1'b0;
      force_coarse <= 1'b1;
      clock_enable <= 1'b0;
      rx_run <= 1'b0;
      track <= 1'b0;
      timeouts <= '0;
      clock_lost <= 1'b0;
      clock_in_cal <= 1'b0;
      link_up <= 1'b0;
    end else begin
      rx_state <= rx_next;

      // The training time-out runs over the whole training, so a burst that ends unlocked does
      // not restart it.
      if (rx_next != rx_state && !(rx_next == R_TRAIN && rx_state == R_TRAIN_BURST)
          && !(rx_next == R_TRAIN_BURST && rx_state == R_TRAIN))
        rx_timer <= 1;
      else if (!(&rx_timer))
        rx_timer <= rx_timer + 1'b1;

      if (rx_state != R_QUIET || present) quiet_count <= '0;
      else if (quiet_count != 9'(QuietCycles - 1)) quiet_count <= quiet_count + 1'b1;

      if (rx_state != R_GUARD) guard_count <= '0;
      else if (word_valid) guard_count <= guard_count + 1'b1;

      if (!in_burst(rx_state)) burst_words <= '0;
      else if (word_valid && burst_words != 2'd2) burst_words <= burst_words + 1'b1;

      if (rx_next == R_TRAIN_BURST && rx_state != R_TRAIN_BURST) burst_clean <= 1'b1;
      else if (count_errors && errors_any) burst_clean <= 1'b0;

      if (restart_all || rx_next == R_FAULT) rx_up <= 1'b0;
      else if (rx_next == R_MISSION) rx_up <= 1'b1;

      cal_start <= (rx_next == R_CAL && rx_state != R_CAL);
      force_coarse <= (rx_next == R_QUIET);
      clock_enable <= rx_next == R_CLOCK || linked(rx_next);
      rx_run <= linked(rx_next);
      track <= in_burst(rx_next);
      timeouts <= timeout_hit;
      clock_lost <= lost;
      clock_in_cal <= (rx_state == R_CAL) && present;
      link_up <= tx_up && (rx_up || (rx_next == R_MISSION)) && !restart_all && rx_next != R_FAULT;
    end

  // Errors are counted from the third word of a burst, because the start marker and the first
  // word behind it sit in the checker's history. The end marker's first word is dropped by the
  // one-word lag of the checker's count input.
  assign count_errors = in_burst(rx_state) && burst_words == 2'd2
                        && !(word_valid && end_pair);

  // The current word is a payload word unless it closes a start marker pair.
  assign payload = (rx_state == R_MISSION) && !(word_valid && start_pair);

  // per-lane alignment
  // After a slip the aligned word changes two cycles later, so the lane skips SlipWait words
  // before it judges again. A slip judged on the next word would overshoot the boundary.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slip <= '0;
      aligned <= '0;
      for (int l = 0; l < LANES; l++) slip_wait[l] <= '0;
    end else begin
      slip <= '0;
      for (int l = 0; l < LANES; l++)
        if (rx_state != R_ALIGN) begin
          if (!linked(rx_state)) aligned[l] <= 1'b0;
          slip_wait[l] <= 3'(SlipWait);
        end else if (word_valid && !aligned[l]) begin
          if (slip_wait[l] != '0) slip_wait[l] <= slip_wait[l] - 1'b1;
          else if (align_match[l]) aligned[l] <= 1'b1;
          else begin
            slip[l] <= 1'b1;
            slip_wait[l] <= 3'(SlipWait);
          end
        end
    end

  assign tx_state_code = tx_state;
  assign rx_state_code = rx_state;
endmodule
