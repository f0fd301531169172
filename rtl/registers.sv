// APB register block: control, status, calibration codes, flags, error counts and sequencer times.
// Reads are captured in the setup phase and writes are taken in the access phase, with no wait
// states. An address that maps to no register reads zero and answers with pslverr.
module registers #(
  parameter int LANES = 16,
  parameter int TIME_BITS = 16,
  parameter int PERIOD_BITS = 20,
  parameter logic [15:0] EVENTS_USED = 16'hFFFF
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
  output logic [TIME_BITS-1:0]     hold_cycles,
  output logic [TIME_BITS-1:0]     align_cycles,
  output logic [TIME_BITS-1:0]     train_cycles,
  output logic [TIME_BITS-1:0]     burst_length,
  output logic [PERIOD_BITS-1:0]   burst_period,
  output logic [TIME_BITS-1:0]     quiet_timeout,
  output logic [TIME_BITS-1:0]     cal_timeout,
  output logic [TIME_BITS-1:0]     clock_timeout,
  output logic [TIME_BITS-1:0]     align_timeout,
  output logic [TIME_BITS-1:0]     train_timeout,
  output logic [TIME_BITS-1:0]     burst_timeout,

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
  logic [3:0]  page;
  logic        word_address;

  // channel and lane index, as wide as LANES needs
  localparam int IndexBits = $clog2(LANES + 1);
  logic [5:0]           slot;
  logic [IndexBits-1:0] index;
  logic                 channel_slot, lane_slot;
  logic [2**IndexBits-1:0] aligned_wide, locked_wide;

  assign write_access = psel && penable && pwrite;
  assign read_setup = psel && !penable;
  assign page = paddr[11:8];
  assign word_address = (paddr[1:0] == 2'b0);
  assign slot = paddr[7:2];
  assign index = slot[IndexBits-1:0];
  assign channel_slot = word_address && 32'(slot) <= LANES;
  assign lane_slot = word_address && 32'(slot) < LANES;
  assign aligned_wide = (2**IndexBits)'(aligned);
  assign locked_wide = (2**IndexBits)'(locked);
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
      hold_cycles <= TIME_BITS'(24000);
      align_cycles <= TIME_BITS'(2048);
      train_cycles <= TIME_BITS'(16384);
      burst_length <= TIME_BITS'(8192);
      burst_period <= PERIOD_BITS'(500000);
      quiet_timeout <= TIME_BITS'(50000);
      cal_timeout <= TIME_BITS'(20000);
      clock_timeout <= TIME_BITS'(50000);
      align_timeout <= TIME_BITS'(2048);
      train_timeout <= TIME_BITS'(40000);
      burst_timeout <= TIME_BITS'(16384);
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
          HoldCycles:   hold_cycles <= pwdata[TIME_BITS-1:0];
          AlignCycles:  align_cycles <= pwdata[TIME_BITS-1:0];
          TrainCycles:  train_cycles <= pwdata[TIME_BITS-1:0];
          BurstLength:  burst_length <= pwdata[TIME_BITS-1:0];
          BurstPeriod:  burst_period <= pwdata[PERIOD_BITS-1:0];
          QuietTimeout: quiet_timeout <= pwdata[TIME_BITS-1:0];
          CalTimeout:   cal_timeout <= pwdata[TIME_BITS-1:0];
          ClockTimeout: clock_timeout <= pwdata[TIME_BITS-1:0];
          AlignTimeout: align_timeout <= pwdata[TIME_BITS-1:0];
          TrainTimeout: train_timeout <= pwdata[TIME_BITS-1:0];
          BurstTimeout: burst_timeout <= pwdata[TIME_BITS-1:0];
          default: ;
        endcase
    end

  // Sticky event bits are set by their sources and cleared by writing one. Bits without a source
  // keep no flop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) events_held <= '0;
    else events_held <= ((events_held & ~events_clear) | events) & EVENTS_USED;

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
          HoldCycles:   read_word = 32'(hold_cycles);
          AlignCycles:  read_word = 32'(align_cycles);
          TrainCycles:  read_word = 32'(train_cycles);
          BurstLength:  read_word = 32'(burst_length);
          BurstPeriod:  read_word = 32'(burst_period);
          QuietTimeout: read_word = 32'(quiet_timeout);
          CalTimeout:   read_word = 32'(cal_timeout);
          ClockTimeout: read_word = 32'(clock_timeout);
          AlignTimeout: read_word = 32'(align_timeout);
          TrainTimeout: read_word = 32'(train_timeout);
          BurstTimeout: read_word = 32'(burst_timeout);
          default:      read_error = 1'b1;
        endcase
      Codes:
        if (channel_slot)
          read_word = {13'b0, no_converge[index], done[index], busy[index], 2'b0,
                       fine[6*index +: 6], 5'b0, coarse[3*index +: 3]};
        else read_error = 1'b1;
      Errors:
        if (lane_slot) read_word = {16'b0, errors[16*index +: 16]};
        else read_error = 1'b1;
      LaneStatus:
        if (lane_slot)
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
