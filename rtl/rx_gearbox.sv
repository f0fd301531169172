// 8-bit words at 2 GHz from the receive word clock to aligned 32-bit words in the core domain.
// The rx_clk side packs four received bytes into a raw word on a free-running frame and writes it
// into the four-entry Gray FIFO. The core side reads a raw word a cycle and cuts the aligned word
// out of the last two, at a bit offset that a slip moves on by one. The slip is applied on the core
// side, so the 2 GHz side has no barrel shifter, and it reaches the aligned word two cycles later.
// Both sides stay in reset while run is low, which the sequencer holds until the clock is present.
module rx_gearbox #(
  parameter int LANES = 16
) (
  input  logic                 rx_clk,
  input  logic [8*LANES-1:0]   rx_data,
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic [LANES-1:0]     slip,
  output logic [32*LANES-1:0]  word,
  output logic                 valid,
  output logic [5*LANES-1:0]   offset,
  output logic                 overflow
);
  logic [1:0]           rx_reset_sync;
  logic                 rx_rst_n;
  logic [8*LANES-1:0]   received;
  logic [24*LANES-1:0]  packed_bytes;
  logic [1:0]           byte_count;
  logic                 raw_write;
  logic [32*LANES-1:0]  raw_word;
  logic                 overflow_rx;
  logic [1:0]           overflow_sync;
  logic                 run_core;
  logic                 raw_valid;
  logic [32*LANES-1:0]  raw_read, raw_last;

  // rx_clk reset, held while run is low
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_core <= 1'b0;
    else run_core <= run;

  always_ff @(posedge rx_clk or negedge run_core)
    if (!run_core) rx_reset_sync <= '0;
    else rx_reset_sync <= {rx_reset_sync[0], 1'b1};
  assign rx_rst_n = rx_reset_sync[1];

  // pack four bytes, q0 of the first byte is bit 0
  always_ff @(posedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
      received <= '0;
      packed_bytes <= '0;
      byte_count <= '0;
    end else begin
      received <= rx_data;
      byte_count <= byte_count + 1'b1;
      for (int l = 0; l < LANES; l++)
        packed_bytes[24*l +: 24] <= {received[8*l +: 8], packed_bytes[24*l + 8 +: 16]};
    end

  // The fourth byte goes into the FIFO entry straight from its input flop.
  assign raw_write = (byte_count == 2'd3);
  for (genvar l = 0; l < LANES; l++) begin : pack
    assign raw_word[32*l +: 32] = {received[8*l +: 8], packed_bytes[24*l +: 24]};
  end

  // crossing
  gray_fifo #(.WIDTH(32 * LANES)) fifo (
    .write_clk(rx_clk), .write_rst_n(rx_rst_n), .write(raw_write), .write_data(raw_word),
    .overflow(overflow_rx),
    .read_clk(clk), .read_rst_n(run_core), .read_valid(raw_valid), .read_data(raw_read)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) overflow_sync <= '0;
    else overflow_sync <= {overflow_sync[0], overflow_rx};
  assign overflow = overflow_sync[1];

  // align
  always_ff @(posedge clk or negedge run_core)
    if (!run_core) begin
      raw_last <= '0;
      word <= '0;
      valid <= 1'b0;
      offset <= '0;
    end else begin
      valid <= raw_valid;
      for (int l = 0; l < LANES; l++) begin
        if (slip[l]) offset[5*l +: 5] <= offset[5*l +: 5] + 1'b1;
        if (raw_valid) begin
          raw_last[32*l +: 32] <= raw_read[32*l +: 32];
          word[32*l +: 32] <= 32'({raw_read[32*l +: 32], raw_last[32*l +: 32]} >> offset[5*l +: 5]);
        end
      end
    end
endmodule
