// Trim search

`timescale 1ns / 1ps

module trim_search #(
  parameter int TARGET  = 256,   // clk cycles over PERIODS oscillator periods at 2 MHz
  parameter int PERIODS = 32,
  parameter int SETTLE  = 4,     // oscillator edges after a code change
  parameter int TIMEOUT = 255    // clk cycles without an oscillator edge
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       osc,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] code_in,
  output logic [4:0] code,
  output logic       busy,
  output logic       done,
  output logic       fault
);

  localparam int CW = $clog2(4 * TARGET);
  localparam int EW = $clog2(SETTLE + PERIODS + 2);
  localparam int TW = $clog2(TIMEOUT + 1);
  localparam logic [4:0] MID = 5'd16;

  typedef enum logic [1:0] {IDLE, MEASURE, DECIDE, FINAL} state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] osc_sync;
  logic [2:0] start_sync;
  logic [1:0] load_sync;
  logic       osc_edge;
  logic       start_edge;

  state_t          state;
  logic [2:0]      bit_index;
  logic [EW-1:0]   edges;
  logic [CW-1:0]   count;
  logic [TW-1:0]   quiet;
  logic [CW-1:0]   count_low;
  logic [CW-1:0]   count_high;
  logic            have_low;
  logic            have_high;
  logic            zero_pending;

  // Release reset on clk, so that every register leaves it in the same cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Synchronise the asynchronous inputs and find their rising edges
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      osc_sync   <= 3'b000;
      start_sync <= 3'b000;
      load_sync  <= 2'b00;
    end else begin
      osc_sync   <= {osc_sync[1:0], osc};
      start_sync <= {start_sync[1:0], start};
      load_sync  <= {load_sync[0], load};
    end
  end
  assign osc_edge   = osc_sync[1] & ~osc_sync[2];
  assign start_edge = start_sync[1] & ~start_sync[2];

  // Count clk cycles over PERIODS oscillator periods, after SETTLE periods at the new code
  wire measure_start = osc_edge && edges == EW'(SETTLE);
  wire measure_end   = osc_edge && edges == EW'(SETTLE + PERIODS);
  wire counting      = edges > EW'(SETTLE) && edges <= EW'(SETTLE + PERIODS);
  wire timed_out     = quiet == TW'(TIMEOUT);

  // Pick the code of the pair (code, code + 1) whose count lies nearer the target
  wire [CW-1:0] above = count_low - CW'(TARGET);
  wire [CW-1:0] below = CW'(TARGET) - count_high;
  wire          step_up = have_low && have_high && below < above;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      code         <= MID;
      busy         <= 1'b0;
      done         <= 1'b0;
      fault        <= 1'b0;
      bit_index    <= 3'd0;
      edges        <= '0;
      count        <= '0;
      quiet        <= '0;
      count_low    <= '0;
      count_high   <= '0;
      have_low     <= 1'b0;
      have_high    <= 1'b0;
      zero_pending <= 1'b0;
    end else begin
      // Watch for a stopped oscillator while a search runs
      if (state == IDLE || osc_edge) quiet <= '0;
      else if (!timed_out)           quiet <= quiet + 1'b1;

      // Hold the count from the closing edge until the next code starts a measurement
      if (measure_start)                                count <= CW'(1);
      else if (counting && !measure_end && count != '1) count <= count + 1'b1;

      if (state == MEASURE && osc_edge && edges <= EW'(SETTLE + PERIODS)) edges <= edges + 1'b1;

      case (state)
        IDLE: begin
          if (start_edge) begin
            state        <= MEASURE;
            code         <= MID;
            bit_index    <= 3'd4;
            busy         <= 1'b1;
            done         <= 1'b0;
            fault        <= 1'b0;
            edges        <= '0;
            have_low     <= 1'b0;
            have_high    <= 1'b0;
            zero_pending <= 1'b0;
          end else if (load_sync[1]) begin
            code <= code_in;
            done <= 1'b0;
          end
        end

        MEASURE: begin
          if (timed_out) begin
            state <= IDLE;
            code  <= MID;
            busy  <= 1'b0;
            fault <= 1'b1;
          end else if (measure_end) begin
            if (zero_pending) state <= FINAL;
            else              state <= DECIDE;
          end
        end

        // Keep the trial bit while the oscillator is at or below the target frequency
        DECIDE: begin
          if (count >= CW'(TARGET)) begin
            count_low <= count;
            have_low  <= 1'b1;
          end else begin
            code[bit_index] <= 1'b0;
            count_high      <= count;
            have_high       <= 1'b1;
          end

          edges <= '0;
          if (bit_index != 3'd0) begin
            state                  <= MEASURE;
            bit_index              <= bit_index - 1'b1;
            code[bit_index - 1'b1] <= 1'b1;
          end else if (count < CW'(TARGET) && !have_low) begin
            // Every trial ran fast, so code 0 was never measured
            state        <= MEASURE;
            code         <= 5'd0;
            zero_pending <= 1'b1;
          end else begin
            state <= FINAL;
          end
        end

        FINAL: begin
          if (zero_pending) begin
            zero_pending <= 1'b0;
            if (count >= CW'(TARGET)) begin
              count_low <= count;
              have_low  <= 1'b1;
            end
          end else begin
            if (step_up) code <= code + 1'b1;
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
