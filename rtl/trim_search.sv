// Trim search

`timescale 1ns / 1ps

module trim_search #(
  parameter int TARGET    = 256,   // clk cycles over PERIODS oscillator periods at 2 MHz
  parameter int PERIODS   = 32,
  parameter int SETTLE    = 4,     // oscillator edges after a code change
  parameter int TIMEOUT   = 63,    // clk cycles without an oscillator edge
  parameter int COUNT_MIN = 150,   // counts of every code over f16 of 1.6 to 2.7 MHz
  parameter int COUNT_MAX = 450,
  parameter int DRIFT     = 2,     // counts by which a recount may differ from the first count
  parameter int JUMP      = 2      // clk cycles by which one period may differ from the one before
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

  localparam int CW = $clog2(COUNT_MAX + 1);
  localparam int EW = $clog2(SETTLE + PERIODS + 2);
  localparam int TW = $clog2(TIMEOUT + 1);
  localparam logic [4:0] MID = 5'd16;

  typedef enum logic [1:0] {IDLE, MEASURE, DECIDE} state_t;
  typedef enum logic [1:0] {SEARCH, ZERO, RECOUNT_LOW, RECOUNT_HIGH} phase_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] osc_sync;
  logic       osc_level;
  logic [2:0] start_sync;
  logic [2:0] load_sync;
  logic       osc_edge;
  logic       start_edge;
  logic       load_edge;

  state_t          state;
  phase_t          phase;
  logic [2:0]      bit_index;
  logic [EW-1:0]   edges;
  logic [CW-1:0]   count;
  logic [TW-1:0]   quiet;
  logic [TW-1:0]   last_quiet;
  logic [CW-1:0]   count_low;
  logic [CW-1:0]   count_high;
  logic            retried;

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
      osc_level  <= 1'b0;
      // Leave reset as if start and load were high, so that one held high is not an edge
      start_sync <= 3'b111;
      load_sync  <= 3'b111;
    end else begin
      osc_sync   <= {osc_sync[1:0], osc};
      start_sync <= {start_sync[1:0], start};
      load_sync  <= {load_sync[1:0], load};

      // Change the oscillator level only after two equal samples, to drop single-sample glitches
      if (osc_sync[2:1] == 2'b11)      osc_level <= 1'b1;
      else if (osc_sync[2:1] == 2'b00) osc_level <= 1'b0;
    end
  end
  assign osc_edge   = osc_sync[2:1] == 2'b11 && !osc_level;
  assign start_edge = start_sync[1] && !start_sync[2];
  assign load_edge  = load_sync[1] && !load_sync[2];

  // Count clk cycles over PERIODS oscillator periods, after SETTLE periods at the new code
  wire measuring     = state == MEASURE;
  wire measure_start = measuring && osc_edge && edges == EW'(SETTLE);
  wire measure_end   = measuring && osc_edge && edges == EW'(SETTLE + PERIODS);
  wire counting      = measuring && edges > EW'(SETTLE) && edges <= EW'(SETTLE + PERIODS);
  wire timed_out     = quiet == TW'(TIMEOUT);

  // Compare each counted period with the one before, to catch glitches and a comparator on noise
  wire jump      = {1'b0, quiet} > {1'b0, last_quiet} + (TW + 1)'(JUMP) ||
                   {1'b0, last_quiet} > {1'b0, quiet} + (TW + 1)'(JUMP);
  wire irregular = counting && osc_edge && jump;

  // Checks of a finished count
  wire          slow      = count >= CW'(TARGET);
  wire          outside   = count < CW'(COUNT_MIN) || count > CW'(COUNT_MAX);
  wire          recount   = phase == RECOUNT_LOW || phase == RECOUNT_HIGH;
  wire [CW-1:0] first     = phase == RECOUNT_HIGH ? count_high : count_low;
  wire          moved     = {1'b0, count} > {1'b0, first} + (CW + 1)'(DRIFT) ||
                            {1'b0, first} > {1'b0, count} + (CW + 1)'(DRIFT);

  // Pick the code of the pair (code - 1, code) whose recount lies nearer the target; a tie keeps code - 1
  wire [CW-1:0] off_low   = count_low >= CW'(TARGET) ? count_low - CW'(TARGET) : CW'(TARGET) - count_low;
  wire [CW-1:0] off_high  = slow ? count - CW'(TARGET) : CW'(TARGET) - count;
  wire          step_down = off_low <= off_high;

  // A stopped or irregular oscillator, a count that no running oscillator gives, or a recount that moved
  wire abandon = (measuring && (timed_out || irregular)) || (state == DECIDE && (outside || (recount && moved)));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      phase      <= SEARCH;
      code       <= MID;
      busy       <= 1'b0;
      done       <= 1'b0;
      fault      <= 1'b0;
      bit_index  <= 3'd0;
      edges      <= '0;
      count      <= '0;
      quiet      <= '0;
      last_quiet <= '0;
      count_low  <= '0;
      count_high <= '0;
      retried    <= 1'b0;
    end else begin
      // Watch for a stopped oscillator while a measurement runs
      if (!measuring || osc_edge || abandon) quiet <= '0;
      else if (!timed_out)                   quiet <= quiet + 1'b1;
      if (measuring && osc_edge) last_quiet <= quiet;

      // Hold the count from the closing edge until the next measurement starts
      if (measure_start)                                count <= CW'(1);
      else if (counting && !measure_end && count != '1) count <= count + 1'b1;

      if (measuring && osc_edge && edges <= EW'(SETTLE + PERIODS)) edges <= edges + 1'b1;

      if (abandon) begin
        // Run the whole search once more, and give up with fault after a second failed check
        code  <= MID;
        edges <= '0;
        if (retried) begin
          state <= IDLE;
          busy  <= 1'b0;
          fault <= 1'b1;
        end else begin
          state     <= MEASURE;
          phase     <= SEARCH;
          bit_index <= 3'd4;
          retried   <= 1'b1;
        end
      end else begin
        case (state)
          IDLE: begin
            if (start_edge) begin
              state     <= MEASURE;
              phase     <= SEARCH;
              code      <= MID;
              bit_index <= 3'd4;
              busy      <= 1'b1;
              done      <= 1'b0;
              fault     <= 1'b0;
              edges     <= '0;
              retried   <= 1'b0;
            end else if (load_edge) begin
              code <= code_in;
              done <= 1'b0;
            end
          end

          MEASURE: begin
            if (measure_end) state <= DECIDE;
          end

          DECIDE: begin
            state <= MEASURE;
            edges <= '0;
            case (phase)
              // Keep the trial bit while the oscillator is at or below the target frequency
              SEARCH: begin
                if (slow) begin
                  count_low <= count;
                end else begin
                  code[bit_index] <= 1'b0;
                  count_high      <= count;
                end

                if (bit_index != 3'd0) begin
                  bit_index              <= bit_index - 1'b1;
                  code[bit_index - 1'b1] <= 1'b1;
                end else if (!slow && code[4:1] == 4'd0) begin
                  // Every trial ran fast, so code 0 was never measured
                  phase <= ZERO;
                end else begin
                  phase <= RECOUNT_LOW;
                end
              end

              ZERO: begin
                count_low <= count;
                phase     <= RECOUNT_LOW;
              end

              // Count the final pair again, so that one disturbed count cannot pick the code
              RECOUNT_LOW: begin
                count_low <= count;
                if (code == 5'd31) begin
                  state <= IDLE;
                  busy  <= 1'b0;
                  done  <= 1'b1;
                end else begin
                  code  <= code + 1'b1;
                  phase <= RECOUNT_HIGH;
                end
              end

              RECOUNT_HIGH: begin
                if (step_down) code <= code - 1'b1;
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;
              end

              default: phase <= SEARCH;
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
