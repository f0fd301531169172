// APB register block: control, status, calibration codes, flags, error counts and sequencer times.
// Reads are captured in the setup phase and writes are taken in the access phase, with no wait
// states. An address that maps to no register reads zero and answers with pslverr.
module registers #(
  parameter int LANES = 16
) (
  input  logic                     clk,
  input  logic                     rst_n,

  // APB
  input  logic                     psel,
  input  logic                     penable,
  input  logic                     pwrite,
  input  logic [11:0]              paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]              pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]              prdata,
  output logic                     pready,
  output logic                     pslverr,

  // control
  output logic                     restart,
  output logic                     retrain,
  output logic                     clear_errors,
  output logic                     burst_enable,
  output logic                     prbs7,
  output logic                     keep_codes,
  output logic [19:0]              hold_cycles,
  output logic [19:0]              align_cycles,
  output logic [19:0]              train_cycles,
  output logic [19:0]              burst_length,
  output logic [19:0]              burst_period,
  output logic [19:0]              quiet_timeout,
  output logic [19:0]              cal_timeout,
  output logic [19:0]              clock_timeout,
  output logic [19:0]              align_timeout,
  output logic [19:0]              train_timeout,
  output logic [19:0]              burst_timeout,

  // status
  input  logic [31:0]              status,
  input  logic [15:0]              events,
  output logic [15:0]              events_held,
  input  logic [LANES:0]           no_converge,
  input  logic [3*(LANES+1)-1:0]   coarse,
  input  logic [6*(LANES+1)-1:0]   fine,
  input  logic [LANES:0]           busy,
  input  logic [LANES:0]           done,
  input  logic [16*LANES-1:0]      errors,
  input  logic [5*LANES-1:0]       offset,
  input  logic [LANES-1:0]         aligned,
  input  logic [LANES-1:0]         locked
);
  localparam logic [11:0] Control = 12'h000, Status = 12'h004, Events = 12'h008, Flags = 12'h00C,
                          HoldCycles = 12'h010, AlignCycles = 12'h014, TrainCycles = 12'h018,
                          BurstLength = 12'h01C, BurstPeriod = 12'h020, QuietTimeout = 12'h030,
                          CalTimeout = 12'h034, ClockTimeout = 12'h038, AlignTimeout = 12'h03C,
                          TrainTimeout = 12'h040, BurstTimeout = 12'h044;
  localparam logic [3:0] Codes = 4'h1, Errors = 4'h2, LaneStatus = 4'h3;

  logic        write_access, read_setup;
  logic [15:0] events_clear;
  logic [31:0] read_word;
  logic        read_error;
  logic [5:0]  index;
  logic [63:0] no_converge_wide, busy_wide, done_wide, aligned_wide, locked_wide;
  logic [3:0]  page;
  logic        word_address;

  assign write_access = psel && penable && pwrite;
  assign read_setup = psel && !penable;
  assign index = paddr[7:2];
  assign no_converge_wide = 64'(no_converge);
  assign busy_wide = 64'(busy);
  assign done_wide = 64'(done);
  assign aligned_wide = 64'(aligned);
  assign locked_wide = 64'(locked);
  assign page = paddr[11:8];
  assign word_address = (paddr[1:0] == 2'b0);
  assign pready = 1'b1;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart <= 1'b0;
      retrain <= 1'b0;
      clear_errors <= 1'b0;
      burst_enable <= 1'b1;
      prbs7 <= 1'b0;
      keep_codes <= 1'b0;
      hold_cycles <= 20'd24000;
      align_cycles <= 20'd2048;
      train_cycles <= 20'd16384;
      burst_length <= 20'd8192;
      burst_period <= 20'd500000;
      quiet_timeout <= 20'd50000;
      cal_timeout <= 20'd20000;
      clock_timeout <= 20'd50000;
      align_timeout <= 20'd2048;
      train_timeout <= 20'd40000;
      burst_timeout <= 20'd16384;
      events_clear <= '0;
    end else begin
      restart <= 1'b0;
      retrain <= 1'b0;
      clear_errors <= 1'b0;
      events_clear <= '0;
      if (write_access)
        case (paddr)
          Control: begin
            restart <= pwdata[0];
            retrain <= pwdata[1];
            clear_errors <= pwdata[2];
            burst_enable <= pwdata[8];
            prbs7 <= pwdata[9];
            keep_codes <= pwdata[10];
          end
          Events:       events_clear <= pwdata[15:0];
          HoldCycles:   hold_cycles <= pwdata[19:0];
          AlignCycles:  align_cycles <= pwdata[19:0];
          TrainCycles:  train_cycles <= pwdata[19:0];
          BurstLength:  burst_length <= pwdata[19:0];
          BurstPeriod:  burst_period <= pwdata[19:0];
          QuietTimeout: quiet_timeout <= pwdata[19:0];
          CalTimeout:   cal_timeout <= pwdata[19:0];
          ClockTimeout: clock_timeout <= pwdata[19:0];
          AlignTimeout: align_timeout <= pwdata[19:0];
          TrainTimeout: train_timeout <= pwdata[19:0];
          BurstTimeout: burst_timeout <= pwdata[19:0];
          default: ;
        endcase
    end

  // Sticky event bits are set by their sources and cleared by writing one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) events_held <= '0;
    else events_held <= (events_held & ~events_clear) | events;

  // reads
  always_comb begin
    read_word = '0;
    read_error = 1'b0;
    case (page)
      4'h0:
        case (paddr)
          Control:      read_word = {21'b0, keep_codes, prbs7, burst_enable, 8'b0};
          Status:       read_word = status;
          Events:       read_word = {16'b0, events_held};
          Flags:        read_word = 32'(no_converge);
          HoldCycles:   read_word = {12'b0, hold_cycles};
          AlignCycles:  read_word = {12'b0, align_cycles};
          TrainCycles:  read_word = {12'b0, train_cycles};
          BurstLength:  read_word = {12'b0, burst_length};
          BurstPeriod:  read_word = {12'b0, burst_period};
          QuietTimeout: read_word = {12'b0, quiet_timeout};
          CalTimeout:   read_word = {12'b0, cal_timeout};
          ClockTimeout: read_word = {12'b0, clock_timeout};
          AlignTimeout: read_word = {12'b0, align_timeout};
          TrainTimeout: read_word = {12'b0, train_timeout};
          BurstTimeout: read_word = {12'b0, burst_timeout};
          default:      read_error = 1'b1;
        endcase
      Codes:
        if (word_address && 32'(index) <= LANES)
          read_word = {13'b0, no_converge_wide[index], done_wide[index], busy_wide[index], 2'b0,
                       fine[6*index +: 6], 5'b0, coarse[3*index +: 3]};
        else read_error = 1'b1;
      Errors:
        if (word_address && 32'(index) < LANES) read_word = {16'b0, errors[16*index +: 16]};
        else read_error = 1'b1;
      LaneStatus:
        if (word_address && 32'(index) < LANES)
          read_word = {22'b0, locked_wide[index], aligned_wide[index], 3'b0, offset[5*index +: 5]};
        else read_error = 1'b1;
      default: read_error = 1'b1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prdata <= '0;
      pslverr <= 1'b0;
    end else if (read_setup) begin
      prdata <= pwrite ? '0 : read_word;
      pslverr <= read_error;
    end
endmodule
