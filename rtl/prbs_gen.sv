// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) words, 32 bits a cycle, bit 0 first
module prbs_gen #(
  parameter logic [30:0] SEED = 31'h2F6E_5A13
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs7,
  output logic [31:0] word
);
  // history, bit 30 the latest bit sent
  logic [30:0] state31;
  logic [6:0]  state7;
  logic [62:0] stream31;
  logic [38:0] stream7;

  always_comb begin
    stream31 = {32'b0, state31};
    for (int i = 0; i < 32; i++)
      stream31[31 + i] = stream31[i] ^ stream31[i + 3];
    stream7 = {32'b0, state7};
    for (int i = 0; i < 32; i++)
      stream7[7 + i] = stream7[i] ^ stream7[i + 1];
  end

  // Bit 30 of the seed and bit 6 of its PRBS7 part are forced high, so no seed locks up.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state31 <= SEED | 31'h4000_0000;
      state7  <= SEED[30:24] | 7'h40;
      word    <= '0;
    end else begin
      state31 <= stream31[62:32];
      state7  <= stream7[38:32];
      word    <= prbs7 ? stream7[38:7] : stream31[62:31];
    end
endmodule
