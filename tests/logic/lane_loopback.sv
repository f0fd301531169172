`timescale 1ps/1ps
// Bit-accurate stand-in for the analog lane from one die's transmitter to the other die's receiver
module lane_loopback #(
  parameter int LANES = 16
) (
  // far die
  input  logic                 tx_clk,
  input  logic [8*LANES-1:0]   tx_data,
  input  logic                 tx_hold,
  input  logic                 tx_clock_run,

  // near die
  input  logic                 clock_enable,
  output logic                 rx_clk,
  output logic [8*LANES-1:0]   rx_data,
  output logic                 clock_present,

  // lane settings, fixed before the forwarded clock first runs
  input  int                   latency_bits,
  input  int                   divider_phase,
  input  int                   rx_phase_ps,
  input  logic                 configured,
  input  logic                 present_override,
  input  logic                 present_forced
);
  localparam int HISTORY = 64;
  localparam int DETECT_PS = 40000;

  // Every lane's bit stream, oldest bit at index 0. A transmit word is taken on the falling edge
  // of tx_clk, half a word after the far die launched it. In the hold the slicers see the line at
  // mid-level, so they return seeded random bits.
  logic [HISTORY-1:0] stream [LANES];
  int unsigned hold_seed = 32'h5EED_0001;

  always @(negedge tx_clk)
    for (int l = 0; l < LANES; l++)
      stream[l] <= {tx_hold ? 8'($urandom(hold_seed)) : tx_data[8*l +: 8], stream[l][HISTORY-1:8]};

  // Each divider phase moves the word boundary by one ck period, two bits.
  int shift;
  assign shift = latency_bits + 2 * divider_phase;

  // forwarded clock detector
  logic far_clock_seen = 1'b0;
  always @(tx_clock_run) far_clock_seen <= #(DETECT_PS) tx_clock_run;
  assign clock_present = present_override ? present_forced : far_clock_seen;

  // The receive word clock runs at its own phase against the core clock, one ck period later for
  // each divider phase, while the far clock is present and the near die enables its clock path.
  // It starts and stops only while low, so every period is whole.
  logic reference = 1'b0;
  logic running = 1'b0;

  initial begin
    wait (configured);
    #(rx_phase_ps + 125 * divider_phase);
    forever #250 reference = ~reference;
  end

  always @(negedge reference) running <= far_clock_seen && clock_enable;
  assign rx_clk = reference && running;

  // The received word changes after the falling edge of the word clock and is read on its rising edge.
  always @(negedge rx_clk)
    for (int l = 0; l < LANES; l++)
      rx_data[8*l +: 8] <= #20 stream[l][HISTORY-8-shift +: 8];

  initial rx_data = '0;
endmodule
