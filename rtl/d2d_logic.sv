// Die-to-die lane logic: LANES data lanes and their offset calibration, plus the clock replica's.
// Each lane sends 32-bit words at 500 MHz through the transmit gearbox and receives them through
// the receive gearbox, its FIFO and a bit aligner. The sequencer brings the link up from reset
// (hold, calibration of all LANES + 1 channels, alignment, training) and schedules retraining
// bursts, inside which offset_cal tracks while the lane's PRBS checker is locked on live data.
module d2d_logic #(
  parameter int LANES = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // APB
  input  logic                      psel,
  input  logic                      penable,
  input  logic                      pwrite,
  input  logic [11:0]               paddr,
  input  logic [31:0]               pwdata,
  output logic [31:0]               prdata,
  output logic                      pready,
  output logic                      pslverr,

  // transmitter
  input  logic                      tx_clk,
  output logic [8*LANES-1:0]        tx_data,
  output logic                      tx_hold,
  output logic                      tx_clock_run,

  // receiver
  input  logic                      rx_clk,
  input  logic [8*LANES-1:0]        rx_data,
  input  logic                      clock_present,
  output logic                      clock_enable,

  // offset calibration
  input  logic [LANES:0]            comparator,
  output logic                      chop,
  output logic [3*(LANES+1)-1:0]    coarse,
  output logic [6*(LANES+1)-1:0]    fine,

  // core
  input  logic [32*LANES-1:0]       tx_payload,
  output logic                      tx_ready,
  output logic [32*LANES-1:0]       rx_payload,
  output logic                      rx_valid,
  output logic                      cal_done,
  output logic                      link_up,
  output logic                      fault
);
  localparam logic [31:0] AlignWord = 32'h0000_FFFF;
  localparam logic [31:0] Start0 = 32'h7E81_A55A, Start1 = 32'h817E_5AA5;
  localparam logic [31:0] End0 = 32'h7E81_5AA5, End1 = 32'h817E_A55A;
  localparam logic [15:0] FaultEvents = 16'h013F;

  logic [1:0] reset_sync;
  logic       core_rst_n;

  // configuration and status
  // Times and time-outs are 16 bits (131 us) and the burst period 20 bits (2.1 ms). The registers,
  // the timers and their comparators follow these widths.
  localparam int TimeBits = 16, PeriodBits = 20;
  localparam logic [15:0] EventsUsed = 16'h073F;
  logic                  restart, retrain, clear_errors, burst_enable, prbs7, keep_codes;
  logic [TimeBits-1:0]   hold_cycles, align_cycles, train_cycles, burst_length;
  logic [PeriodBits-1:0] burst_period;
  logic [TimeBits-1:0]   quiet_timeout, cal_timeout, clock_timeout, align_timeout, train_timeout,
                         burst_timeout;
  logic [15:0]           events, events_held;
  logic [31:0]           status;

  // sequencer
  logic [2:0]       tx_select;
  logic             cal_start, force_coarse, rx_run, present, track;
  logic             payload, count_errors, locked_all, errors_any;
  logic             start_pair, end_pair;
  logic [LANES-1:0] align_match, slip, aligned;
  logic [3:0]       tx_state_code, rx_state_code;
  logic [5:0]       timeouts;
  logic             clock_lost, clock_in_cal;

  // lanes
  logic [32*LANES-1:0] prbs_word, tx_word, rx_word, rx_word_last;
  logic                rx_word_valid, rx_overflow, payload_last;
  logic [5*LANES-1:0]  offset;
  logic [LANES-1:0]    locked, nonzero, track_valid, lane_errors;
  logic [LANES-1:0]    start0, start1, end0, end1;
  logic                start0_last, end0_last;
  logic [16*LANES-1:0] errors;

  // calibration channels
  logic [LANES:0] busy, done, no_converge, channel_track_valid, channel_force;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [LANES:0] channel_chop;
  /* verilator lint_on UNUSEDSIGNAL */

  // core reset, released on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  assign core_rst_n = reset_sync[1];

  registers #(
    .LANES(LANES), .TIME_BITS(TimeBits), .PERIOD_BITS(PeriodBits), .EVENTS_USED(EventsUsed)
  ) register_block (
    .clk, .rst_n(core_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .restart, .retrain, .clear_errors, .burst_enable, .prbs7, .keep_codes,
    .hold_cycles, .align_cycles, .train_cycles, .burst_length, .burst_period,
    .quiet_timeout, .cal_timeout, .clock_timeout, .align_timeout, .train_timeout, .burst_timeout,
    .status, .events, .events_held, .no_converge, .coarse, .fine, .busy, .done, .errors, .offset,
    .aligned, .locked
  );

  sequencer #(.LANES(LANES), .TIME_BITS(TimeBits), .PERIOD_BITS(PeriodBits)) link_sequencer (
    .clk, .rst_n(core_rst_n),
    .hold_cycles, .align_cycles, .train_cycles, .burst_length, .burst_period,
    .quiet_timeout, .cal_timeout, .clock_timeout, .align_timeout, .train_timeout, .burst_timeout,
    .burst_enable, .keep_codes, .restart, .retrain,
    .tx_select, .tx_ready, .tx_hold, .tx_clock_run,
    .clock_present, .cal_done, .cal_start, .force_coarse, .clock_enable,
    .rx_run, .word_valid(rx_word_valid), .align_match, .start_pair, .end_pair, .locked_all,
    .errors_any, .slip, .aligned, .payload, .track, .count_errors,
    .present, .link_up, .tx_state_code, .rx_state_code, .timeouts, .clock_lost, .clock_in_cal
  );

  // transmit words
  for (genvar l = 0; l < LANES; l++) begin : transmit
    prbs_gen #(.SEED(31'h2F6E_5A13 ^ (31'(l) * 31'h0B5A_D4C7))) generator (
      .clk, .rst_n(core_rst_n), .prbs7, .word(prbs_word[32*l +: 32])
    );

    assign tx_word[32*l +: 32] = tx_select == 3'd1 ? AlignWord
                               : tx_select == 3'd2 ? Start0
                               : tx_select == 3'd3 ? Start1
                               : tx_select == 3'd4 ? End0
                               : tx_select == 3'd5 ? End1
                               : tx_select == 3'd6 ? prbs_word[32*l +: 32]
                               : tx_select == 3'd7 ? tx_payload[32*l +: 32]
                               : '0;
  end

  tx_gearbox #(.LANES(LANES)) transmit_gearbox (
    .clk, .rst_n(core_rst_n), .word(tx_word), .tx_clk, .tx_data
  );

  // receive words
  rx_gearbox #(.LANES(LANES)) receive_gearbox (
    .rx_clk, .rx_data, .clk, .rst_n(core_rst_n), .run(rx_run), .slip,
    .word(rx_word), .valid(rx_word_valid), .offset, .overflow(rx_overflow)
  );

  for (genvar l = 0; l < LANES; l++) begin : receive
    logic [5:0] word_errors;

    prbs_check pattern_check (
      .clk, .rst_n(core_rst_n), .prbs7, .valid(rx_word_valid), .word(rx_word[32*l +: 32]),
      .count(count_errors), .clear(clear_errors), .locked(locked[l]), .word_errors,
      .errors(errors[16*l +: 16])
    );

    assign lane_errors[l] = (word_errors != '0);
    assign align_match[l] = (rx_word[32*l +: 32] == AlignWord);
    assign start0[l] = (rx_word[32*l +: 32] == Start0);
    assign start1[l] = (rx_word[32*l +: 32] == Start1);
    assign end0[l] = (rx_word[32*l +: 32] == End0);
    assign end1[l] = (rx_word[32*l +: 32] == End1);
    assign track_valid[l] = locked[l] && nonzero[l];
  end

  assign locked_all = &locked;
  assign errors_any = |lane_errors;
  assign start_pair = start0_last && (&start1);
  assign end_pair = end0_last && (&end1);

  // A start marker is recognised on its second word, so every word is held back by one before
  // it is handed to the core, and the first marker word is dropped there.
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      start0_last <= 1'b0;
      end0_last <= 1'b0;
      nonzero <= '0;
      rx_word_last <= '0;
      payload_last <= 1'b0;
      rx_payload <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= rx_word_valid && payload_last && !start_pair;
      if (rx_word_valid) begin
        start0_last <= &start0;
        end0_last <= &end0;
        for (int l = 0; l < LANES; l++) nonzero[l] <= (rx_word[32*l +: 32] != '0);
        rx_word_last <= rx_word;
        payload_last <= payload;
        rx_payload <= rx_word_last;
      end
    end

  // offset calibration, channel LANES is the clock replica
  assign channel_track_valid = {&track_valid, track_valid};
  assign channel_force = {force_coarse, {LANES{1'b0}}};

  for (genvar k = 0; k <= LANES; k++) begin : channel
    offset_cal calibration (
      .clk, .rst_n(core_rst_n), .start(cal_start), .force_coarse(channel_force[k]), .track,
      .track_valid(channel_track_valid[k]), .comparator(comparator[k]), .chop(channel_chop[k]),
      .coarse(coarse[3*k +: 3]), .fine(fine[6*k +: 6]), .busy(busy[k]), .done(done[k]),
      .no_converge(no_converge[k])
    );
  end

  // Every channel is started on the same cycle and keeps the same chop, so channel 0 drives the
  // receiver's shared chopper.
  assign chop = channel_chop[0];
  assign cal_done = &done;

  // status
  assign events = {5'b0, rx_overflow, clock_lost, clock_in_cal, 2'b0, timeouts};
  assign status = {14'b0, track, tx_clock_run, tx_hold, locked_all, &aligned, clock_enable, present,
                   fault, link_up, cal_done, rx_state_code, tx_state_code};

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) fault <= 1'b0;
    else fault <= (|(events_held & FaultEvents)) || (|no_converge);
endmodule
