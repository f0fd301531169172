// Offset trim of one receive channel. A decision window counts 512 comparator samples in each
// chopper phase after 32 blanked cycles, the second phase inverted, and is timed from shared inputs
// only, so instances started together keep one chop. The search ramps the coarse code, runs a fine
// SAR on each phase's own codes and keeps the midpoint of the two phases one cycle after the last
// window. Inside bursts the windows are paired afresh from the burst's start, the fine code moves one
// LSB only when both votes of a pair agree, and it holds between bursts.
module offset_cal #(
  parameter int WINDOW = 1024,
  parameter int BLANK = 32,
  parameter int FINE_RAMP = 47,
  parameter int TIMEOUT_WINDOWS = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       force_coarse,
  input  logic       track,
  input  logic       track_valid,
  input  logic       comparator,
  output logic       chop,
  output logic [2:0] coarse,
  output logic [5:0] fine,
  output logic       busy,
  output logic       done,
  output logic       no_converge
);

  localparam int HALF = WINDOW / 2;
  localparam int PERIOD = WINDOW + 2 * BLANK;
  localparam int SECOND = BLANK + HALF;
  localparam int CYCLE_BITS = $clog2(PERIOD);
  localparam int COUNT_BITS = $clog2(WINDOW + 1);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT_WINDOWS + 1);

  localparam logic [CYCLE_BITS-1:0] FIRST_SAMPLE = CYCLE_BITS'(BLANK);
  localparam logic [CYCLE_BITS-1:0] SECOND_PHASE = CYCLE_BITS'(SECOND);
  localparam logic [CYCLE_BITS-1:0] SECOND_SAMPLE = CYCLE_BITS'(SECOND + BLANK);
  localparam logic [CYCLE_BITS-1:0] LAST_FIRST = CYCLE_BITS'(SECOND - 1);
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(PERIOD - 1);
  localparam logic [COUNT_BITS-1:0] MAJORITY = COUNT_BITS'(HALF / 2);
  localparam logic [COUNT_BITS-1:0] TRACK_MIDDLE = COUNT_BITS'(HALF);
  localparam logic [TIMEOUT_BITS-1:0] TIMEOUT_LAST = TIMEOUT_BITS'(TIMEOUT_WINDOWS - 1);

  localparam logic [3:0] LAST_RAMP = 4'd7;
  localparam logic [3:0] LAST_SAR = 4'd13;
  localparam logic [3:0] MIDPOINT = 4'd14;
  localparam logic [2:0] COARSE_TOP = 3'd7;
  localparam logic [5:0] FINE_TOP = 6'd63;
  localparam logic [5:0] FINE_SAR_START = 6'd32;
  localparam logic [5:0] FINE_START = 6'(FINE_RAMP);

  // first vote of a tracking pair
  localparam logic [1:0] PAIR_EMPTY = 2'd0;
  localparam logic [1:0] PAIR_UP = 2'd1;
  localparam logic [1:0] PAIR_DOWN = 2'd2;
  localparam logic [1:0] PAIR_TIE = 2'd3;

  // centre of the trim range (coarse 3.5, fine 31.5)
  localparam logic [2:0] RESET_COARSE = 3'd4;
  localparam logic [5:0] RESET_FINE = 6'd16;

  // state
  logic [CYCLE_BITS-1:0] cycle;
  logic [COUNT_BITS-1:0] count;
  logic decision_first;
  logic window_clean;
  logic [3:0] step;
  logic ramp_stopped_first, ramp_stopped_second;
  logic [2:0] coarse_first, coarse_second;
  logic [5:0] fine_first, fine_second;
  logic [TIMEOUT_BITS-1:0] windows;

  // Yosys would recode the pair as a one-hot state machine of 18 more cells a channel.
  (* fsm_encoding = "none" *) logic [1:0] pair_first;

  // next state
  logic [CYCLE_BITS-1:0] cycle_next;
  logic [COUNT_BITS-1:0] count_next;
  logic decision_first_next;
  logic window_clean_next;
  logic [3:0] step_next;
  logic ramp_stopped_first_next, ramp_stopped_second_next;
  logic [2:0] coarse_first_next, coarse_second_next;
  logic [5:0] fine_first_next, fine_second_next;
  logic [TIMEOUT_BITS-1:0] windows_next;
  logic [1:0] pair_first_next;
  logic busy_next, done_next, no_converge_next;

  // window timing
  // The timer runs through the whole search, also while force_coarse pauses the counting, so
  // every instance keeps the chop of channel 0. A paused window is thrown away.
  logic tracking, running, phase_end, window_end;
  logic sample_first, sample_second;

  assign tracking = done && track;
  assign running = busy || tracking;
  assign phase_end = running && cycle == LAST_FIRST;
  assign window_end = running && cycle == LAST_CYCLE;
  assign sample_first = cycle >= FIRST_SAMPLE && cycle < SECOND_PHASE;
  assign sample_second = cycle >= SECOND_SAMPLE;

  // decisions, 1 when the code is too high
  logic [COUNT_BITS-1:0] count_total;
  logic decision_second;

  assign count_total = count + COUNT_BITS'(sample_first ? comparator : sample_second && !comparator);
  assign decision_second = count_total > MAJORITY;

  // fine SAR
  logic [2:0] sar_bit;
  logic [5:0] sar_first, sar_second;

  assign sar_bit = 3'(LAST_SAR - step);

  function automatic logic [5:0] sar_update(input logic [5:0] code, input logic [2:0] bit_index,
                                             input logic decision);
    logic [5:0] result;
    result = code;
    if (decision) result[bit_index] = 1'b0;
    if (bit_index != 3'd0) result[bit_index - 3'd1] = 1'b1;
    return result;
  endfunction

  assign sar_first = sar_update(fine_first, sar_bit, decision_first);
  assign sar_second = sar_update(fine_second, sar_bit, decision_second);

  // tracking vote of the window, a tie neither way
  logic vote_up, vote_down;
  logic [1:0] vote;

  assign vote_up = count_total < TRACK_MIDDLE;
  assign vote_down = count_total > TRACK_MIDDLE;
  assign vote = vote_up ? PAIR_UP : vote_down ? PAIR_DOWN : PAIR_TIE;

  // midpoint of the two phases
  // We take the midpoint from the registered SAR codes in the cycle after the last window, because
  // behind the last decision it missed setup by about 0.6 ns at the slow library corner.
  // Where the phases end on different coarse codes we count a coarse step as 30 fine LSB, because
  // the real step is not known to the logic, and take the coarse code that leaves the fine code
  // nearest mid-scale (17 to 47). A midpoint halfway between two fine codes goes to the even one,
  // so the ties, which are the rule when both phases agree, leave no bias.
  logic [6:0] phase_sum;
  logic [5:0] fine_average;
  logic [3:0] coarse_sum;
  logic [2:0] coarse_pairs;
  logic [7:0] position_low;
  logic [1:0] pairs_up;
  logic [3:0] nearest_up;
  logic [1:0] shift_up;
  logic [6:0] position_rest;
  logic [2:0] coarse_nearest;
  logic [5:0] fine_nearest;
  logic phases_apart;
  logic [2:0] coarse_result;
  logic [5:0] fine_result;

  function automatic logic [5:0] half_to_even(input logic [6:0] twice);
    logic [5:0] half;
    half = twice[6:1];
    if (twice[0] && half[0] && half != FINE_TOP) half = half + 1'b1;
    return half;
  endfunction

  assign phase_sum = {1'b0, fine_first} + {1'b0, fine_second} + 7'd1;
  assign fine_average = half_to_even(phase_sum);

  // The sum of both positions, 30 * coarse + fine + 1 for the two phases, is split into whole
  // pairs of coarse steps (60 LSB each) and a low part of 1 to 157 LSB. The nearest coarse code is
  // then the pair count moved by -1 to +2 pairs from the low part alone, kept within 0 to 7, so no
  // adder or comparator is wider than 8 bits.
  assign coarse_sum = {1'b0, coarse_first} + {1'b0, coarse_second};
  assign coarse_pairs = coarse_sum[3:1];
  assign position_low = {1'b0, phase_sum} + (coarse_sum[0] ? 8'd30 : 8'd0);
  assign pairs_up = position_low >= 8'd154 ? 2'd3 : position_low >= 8'd94 ? 2'd2
                  : position_low >= 8'd34 ? 2'd1 : 2'd0;
  assign nearest_up = {1'b0, coarse_pairs} + {2'b0, pairs_up};
  assign coarse_nearest = nearest_up == 4'd0 ? 3'd0 : nearest_up >= 4'd8 ? COARSE_TOP
                        : 3'(nearest_up - 4'd1);
  assign shift_up = 2'(coarse_nearest - coarse_pairs + 3'd1);

  always_comb
    case (shift_up)
      2'd0:    position_rest = 7'(position_low + 8'd60);
      2'd1:    position_rest = 7'(position_low);
      2'd2:    position_rest = 7'(position_low - 8'd60);
      default: position_rest = 7'(position_low - 8'd120);
    endcase

  assign fine_nearest = half_to_even(position_rest);
  assign phases_apart = coarse_first != coarse_second || fine_average == 6'd0
                      || fine_average == FINE_TOP;
  assign coarse_result = phases_apart ? coarse_nearest : coarse_first;
  assign fine_result = phases_apart ? fine_nearest : fine_average;

  // next state
  always_comb begin
    cycle_next = '0;
    count_next = '0;
    decision_first_next = decision_first;
    window_clean_next = (cycle == '0 || window_clean) && !force_coarse && (busy || track_valid);
    step_next = step;
    ramp_stopped_first_next = ramp_stopped_first;
    ramp_stopped_second_next = ramp_stopped_second;
    coarse_first_next = coarse_first;
    coarse_second_next = coarse_second;
    fine_first_next = fine_first;
    fine_second_next = fine_second;
    windows_next = windows;
    // A pair never spans two bursts or a window thrown away, because the offset may have moved in
    // between. Outside tracking the pair is therefore always empty.
    pair_first_next = tracking ? pair_first : PAIR_EMPTY;
    busy_next = busy;
    done_next = done;
    no_converge_next = no_converge;

    // window counters, the search deciding each phase on its own
    if (running && !window_end) begin
      cycle_next = cycle + 1'b1;
      count_next = count_total;
      if (phase_end && busy) begin
        count_next = '0;
        decision_first_next = count_total > MAJORITY;
      end
    end

    if (start) begin
      cycle_next = '0;
      count_next = '0;
      step_next = '0;
      ramp_stopped_first_next = 1'b0;
      ramp_stopped_second_next = 1'b0;
      coarse_first_next = '0;
      coarse_second_next = '0;
      fine_first_next = FINE_START;
      fine_second_next = FINE_START;
      windows_next = '0;
      busy_next = 1'b1;
      done_next = 1'b0;
      no_converge_next = 1'b0;
    end else if (busy && window_end) begin
      windows_next = windows + 1'b1;

      // search
      if (window_clean_next) begin
        step_next = step + 1'b1;
        if (step <= LAST_RAMP) begin
          if (!ramp_stopped_first) begin
            if (decision_first) ramp_stopped_first_next = 1'b1;
            else if (coarse_first != COARSE_TOP) coarse_first_next = coarse_first + 1'b1;
          end
          if (!ramp_stopped_second) begin
            if (decision_second) ramp_stopped_second_next = 1'b1;
            else if (coarse_second != COARSE_TOP) coarse_second_next = coarse_second + 1'b1;
          end
          if (step == LAST_RAMP) begin
            fine_first_next = FINE_SAR_START;
            fine_second_next = FINE_SAR_START;
          end
        end else begin
          fine_first_next = sar_first;
          fine_second_next = sar_second;
        end
      end

      // time-out, unless the last window has just ended the search
      if (windows == TIMEOUT_LAST && busy_next && step_next != MIDPOINT) begin
        coarse_second_next = coarse_first_next;
        fine_second_next = fine_first_next;
        busy_next = 1'b0;
        done_next = 1'b1;
        no_converge_next = 1'b1;
      end
    end else if (busy && step == MIDPOINT) begin
      coarse_first_next = coarse_result;
      coarse_second_next = coarse_result;
      fine_first_next = fine_result;
      fine_second_next = fine_result;
      busy_next = 1'b0;
      done_next = 1'b1;
      no_converge_next = fine_result == 6'd0 || fine_result == FINE_TOP;
    end else if (tracking && window_end && !window_clean_next) begin
      pair_first_next = PAIR_EMPTY;
    end else if (tracking && window_end && pair_first == PAIR_EMPTY) begin
      pair_first_next = vote;
    end else if (tracking && window_end) begin
      // second vote of the pair, one LSB when both agree
      pair_first_next = PAIR_EMPTY;
      if (pair_first == PAIR_DOWN && vote_down && fine_first != 6'd0) begin
        fine_first_next = fine_first - 1'b1;
      end else if (pair_first == PAIR_UP && vote_up && fine_first != FINE_TOP) begin
        fine_first_next = fine_first + 1'b1;
      end
      fine_second_next = fine_first_next;
      if (fine_first_next == 6'd0 || fine_first_next == FINE_TOP) no_converge_next = 1'b1;
    end
  end

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      count <= '0;
      decision_first <= 1'b0;
      window_clean <= 1'b0;
      step <= '0;
      ramp_stopped_first <= 1'b0;
      ramp_stopped_second <= 1'b0;
      coarse_first <= RESET_COARSE;
      coarse_second <= RESET_COARSE;
      fine_first <= RESET_FINE;
      fine_second <= RESET_FINE;
      windows <= '0;
      pair_first <= PAIR_EMPTY;
      busy <= 1'b0;
      done <= 1'b0;
      no_converge <= 1'b0;
      chop <= 1'b0;
      coarse <= RESET_COARSE;
      fine <= RESET_FINE;
    end else begin
      cycle <= cycle_next;
      count <= count_next;
      decision_first <= decision_first_next;
      window_clean <= window_clean_next;
      step <= step_next;
      ramp_stopped_first <= ramp_stopped_first_next;
      ramp_stopped_second <= ramp_stopped_second_next;
      coarse_first <= coarse_first_next;
      coarse_second <= coarse_second_next;
      fine_first <= fine_first_next;
      fine_second <= fine_second_next;
      windows <= windows_next;
      pair_first <= pair_first_next;
      busy <= busy_next;
      done <= done_next;
      no_converge <= no_converge_next;

      // applied codes, each phase its own
      chop <= cycle_next >= SECOND_PHASE;
      if (force_coarse) coarse <= COARSE_TOP;
      else if (cycle_next >= SECOND_PHASE) coarse <= coarse_second_next;
      else coarse <= coarse_first_next;
      fine <= (cycle_next >= SECOND_PHASE) ? fine_second_next : fine_first_next;
    end
  end

endmodule
