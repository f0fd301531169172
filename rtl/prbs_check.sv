// Self-synchronising PRBS7 and PRBS31 checker with lock detection and a saturating error count.
// Every received bit is predicted from the bits received 7 and 6 (or 31 and 28) positions before
// it, so the checker needs no seed and locks at any bit offset. A single line error shows as three
// error bits. Lock is taken after LOCK_WORDS clean words in a row and dropped after UNLOCK_WORDS
// errored words in a row; an all-zero word is never clean, because zeros satisfy both polynomials.
module prbs_check #(
  parameter int LOCK_WORDS = 8,
  parameter int UNLOCK_WORDS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs7,
  input  logic        valid,
  input  logic [31:0] word,
  input  logic        count,
  input  logic        clear,
  output logic        locked,
  output logic [5:0]  word_errors,
  output logic [15:0] errors
);
  logic [30:0] history;
  logic [62:0] stream;
  logic [31:0] error_bits;
  logic [5:0]  error_sum;
  logic [3:0]  clean_run, bad_run;
  logic        word_valid;

  // prediction and error count
  // The block is always @* because Icarus prints a notice for every constant select in an
  // always_comb.
  always @* begin
    stream = {word, history};
    error_bits = prbs7 ? stream[62:31] ^ stream[55:24] ^ stream[56:25]
                       : stream[62:31] ^ stream[31:0] ^ stream[34:3];
    error_sum = 6'($countones(error_bits));
  end

  // lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0; word_errors <= '0; word_valid <= 1'b0;
      clean_run <= '0; bad_run <= '0; locked <= 1'b0;
    end else begin
      word_valid <= valid;
      if (valid) begin
        history <= word[31:1];
        word_errors <= error_sum;
        if (error_sum == '0 && word != '0) begin
          bad_run <= '0;
          if (clean_run == 4'(LOCK_WORDS - 1)) locked <= 1'b1;
          else clean_run <= clean_run + 1'b1;
        end else begin
          clean_run <= '0;
          if (bad_run == 4'(UNLOCK_WORDS - 1)) locked <= 1'b0;
          else bad_run <= bad_run + 1'b1;
        end
      end
    end

  // The count input qualifies the word registered one cycle earlier, so a caller can drop a
  // word that it recognises one word late, such as the first half of a marker pair.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) errors <= '0;
    else if (clear) errors <= '0;
    else if (count && word_valid && locked && errors != 16'hFFFF)
      errors <= (errors > 16'hFFFF - 16'(word_errors)) ? 16'hFFFF : errors + 16'(word_errors);
endmodule
