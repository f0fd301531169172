`timescale 1ps/1ps
// d2d_logic dies joined by bit-accurate lanes: pairs of dies facing each other, or each die looped to itself
module link_tb #(
  parameter int LANES = 1,
  parameter int DIES = 2,
  parameter int LOOPED = 0
) ();
  localparam int CHANNELS = LANES + 1;
  localparam logic [31:0] Spread = 32'h9E37_79B1;
  localparam logic [31:0] Unspread = 32'h0E8B_2F51;

  // One reference feeds every core clock and transmit word clock, with tx_clk a quarter core
  // period behind clk.
  logic clk = 1'b0;
  logic tx_clk = 1'b0;
  always #1000 clk = ~clk;
  initial begin
    #250;
    forever #250 tx_clk = ~tx_clk;
  end

  logic [8*LANES-1:0] tx_data [DIES];
  logic [DIES-1:0] tx_hold, tx_clock_run;

  for (genvar d = 0; d < DIES; d++) begin : die
    localparam int FAR = LOOPED ? d : d ^ 1;

    // driven by the test
    logic rst_n = 1'b0;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [11:0] paddr = '0;
    logic [31:0] pwdata = '0;
    logic [LANES:0] comparator_test = '0;
    logic model_comparator = 1'b0;
    int model_target = 136;
    int latency_bits = 0;
    int divider_phase = 0;
    int rx_phase_ps = 0;
    logic configured = 1'b0;
    logic present_override = 1'b0;
    logic present_forced = 1'b0;
    logic payload_zero = 1'b0;

    // die ports
    logic [31:0] prdata;
    logic pready, pslverr;
    logic [8*LANES-1:0] die_tx_data, rx_data;
    logic die_tx_hold, die_tx_clock_run, rx_clk, clock_present, clock_enable;
    logic [LANES:0] comparator;
    logic chop;
    logic [3*CHANNELS-1:0] coarse;
    logic [6*CHANNELS-1:0] fine;
    logic [32*LANES-1:0] tx_payload, rx_payload;
    logic tx_ready, rx_valid, cal_done, link_up, fault;

    d2d_logic #(.LANES(LANES)) logic_die (
      .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .tx_clk, .tx_data(die_tx_data), .tx_hold(die_tx_hold), .tx_clock_run(die_tx_clock_run),
      .rx_clk, .rx_data, .clock_present, .clock_enable,
      .comparator, .chop, .coarse, .fine,
      .tx_payload, .tx_ready, .rx_payload, .rx_valid, .cal_done, .link_up, .fault
    );

    assign tx_data[d] = die_tx_data;
    assign tx_hold[d] = die_tx_hold;
    assign tx_clock_run[d] = die_tx_clock_run;

    lane_loopback #(.LANES(LANES)) lane (
      .tx_clk, .tx_data(tx_data[FAR]), .tx_hold(tx_hold[FAR]), .tx_clock_run(tx_clock_run[FAR]),
      .clock_enable, .rx_clk, .rx_data, .clock_present,
      .latency_bits, .divider_phase, .rx_phase_ps, .configured, .present_override, .present_forced
    );

    // Noise-free comparators for runs that only need the link up: channel k trips where the code's
    // weight, with a coarse step of 30 fine LSB, passes model_target plus k.
    logic [LANES:0] comparator_model;
    for (genvar k = 0; k < CHANNELS; k++) begin : channel
      int weight;
      assign weight = 30 * coarse[3*k +: 3] + fine[6*k +: 6];
      always @(negedge clk) comparator_model[k] <= chop ^ (weight > model_target + k);
    end
    assign comparator = model_comparator ? comparator_model : comparator_test;

    // line seen by this die's receivers: 0 hold, 1 data, 2 all-zero data
    logic [1:0] line_code = 2'd0;
    logic [3:0] zero_words = '0;
    always @(negedge tx_clk) begin
      zero_words <= {zero_words[2:0], tx_data[FAR] == '0};
      line_code <= tx_hold[FAR] ? 2'd0 : (&zero_words ? 2'd2 : 2'd1);
    end

    // everything the model plant reads, in one word
    logic [9*CHANNELS+2:0] plant_view;
    assign plant_view = {line_code, chop, fine, coarse};

    // mission words, numbered and spread so that a rotated or repeated word cannot pass
    logic [31:0] sent = '0;
    always @(posedge clk) if (tx_ready) sent <= sent + 1'b1;
    for (genvar l = 0; l < LANES; l++) begin : payload
      assign tx_payload[32*l +: 32] = payload_zero ? '0 : (sent + (32'(l) << 24)) * Spread;
    end

    // received words against the sent sequence
    int good_words = 0;
    int bad_words = 0;
    logic first = 1'b1;
    logic [31:0] expect_index, index;
    logic match;
    always @(posedge clk) begin
      if (!link_up) first <= 1'b1;
      else if (rx_valid && !payload_zero) begin
        index = rx_payload[31:0] * Unspread;
        match = first || index == expect_index;
        for (int l = 1; l < LANES; l++)
          if (rx_payload[32*l +: 32] * Unspread != index + (32'(l) << 24)) match = 1'b0;
        if (match) good_words <= good_words + 1;
        else bad_words <= bad_words + 1;
        first <= 1'b0;
        expect_index <= index + 1'b1;
      end
    end

    // searches started
    int searches = 0;
    always @(posedge clk) if (logic_die.cal_start) searches <= searches + 1;

    // code moves, and those made outside a retraining burst
    int code_moves = 0;
    int moves_outside = 0;
    logic [3*CHANNELS-1:0] coarse_before;
    logic [6*CHANNELS-1:0] fine_before;
    logic track_before = 1'b0;
    logic done_before = 1'b0;
    always @(posedge clk) begin
      coarse_before <= coarse;
      fine_before <= fine;
      track_before <= logic_die.track;
      done_before <= cal_done;
      if (done_before && cal_done && (coarse != coarse_before || fine != fine_before)) begin
        code_moves <= code_moves + 1;
        if (!track_before && !logic_die.track) moves_outside <= moves_outside + 1;
      end
    end
  end
endmodule
