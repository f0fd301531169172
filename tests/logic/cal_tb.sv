`timescale 1ps/1ps
// offset_cal channels alone, on seeded white-noise comparators or on comparators the test drives
module cal_tb #(
  parameter int CHANNELS = 17
) ();

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic track = 1'b0;

  // set by the test: residual and noise at the comparator input in uV, or the test's own comparators
  // and track_valid
  logic noise_source = 1'b1;
  logic [CHANNELS-1:0] comparator_test = '0;
  logic [CHANNELS-1:0] track_valid_test = '1;
  int step_uv = 0;
  int noise_uv = 5000;
  int seed_base = 1;
  int mid_code = 32;

  always #1000 clk = ~clk;

  logic [CHANNELS-1:0] chop, busy, done, no_converge;
  logic [3*CHANNELS-1:0] coarse;
  logic [6*CHANNELS-1:0] fine;

  // codes and channel 0's chop in one word for the model loop
  logic [9*CHANNELS:0] plant_view;
  assign plant_view = {chop[0], fine, coarse};

  for (genvar k = 0; k < CHANNELS; k++) begin : channel
    logic comparator;
    logic comparator_noise = 1'b0;
    logic [5:0] fine_now, fine_before;
    int seed;
    int noise;
    int residual;
    int agree = 0;
    int disagree = 0;

    offset_cal cal (
      .clk, .rst_n, .start, .force_coarse(1'b0), .track, .track_valid(track_valid_test[k]),
      .comparator, .chop(chop[k]), .coarse(coarse[3*k +: 3]), .fine(fine[6*k +: 6]),
      .busy(busy[k]), .done(done[k]), .no_converge(no_converge[k])
    );

    assign comparator = noise_source ? comparator_noise : comparator_test[k];

    // The residual is +step from mid-code up and -step below it, so the code dithers about mid-code
    // and every tracking window is a decision at a known residual of either sign.
    initial seed = seed_base + 7919 * k;
    assign residual = (fine[6*k +: 6] >= 6'(mid_code)) ? step_uv : -step_uv;

    always @(negedge clk) begin
      noise = $dist_normal(seed, 0, noise_uv);
      comparator_noise <= chop[k] ? (noise - residual > 0) : (residual + noise > 0);
    end

    // Tracking moves, counted against the sign of the residual they saw. The block wakes on a code
    // change only, because a clocked count costs every channel a process run each cycle.
    assign fine_now = fine[6*k +: 6];
    always @(fine_now) begin
      if (rst_n && track) begin
        if ((fine_before >= 6'(mid_code)) == (fine_now < fine_before)) agree = agree + 1;
        else disagree = disagree + 1;
      end
      fine_before = fine_now;
    end
  end

endmodule
