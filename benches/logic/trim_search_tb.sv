// Trim search against an oscillator model

`timescale 1ns / 1ps

module trim_search_tb;

  localparam int    TARGET    = 256;
  localparam real   F_TARGET  = 2.0e6;
  localparam real   CLK_HALF  = 31.25;
  localparam real   DAC_DELAY = 1000.0;
  // Two counts of quantisation in the final comparison, and half a count for the jitter
  localparam real   TOLERANCE = 2.5 / TARGET;
  localparam real   TRIM_LIMIT = 0.02;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       osc = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic [4:0] code;
  logic       busy;
  logic       done;
  logic       fault;

  trim_search dut (.*);

  always #(CLK_HALF) clk = ~clk;

  // Oscillator model
  real    f16 = 2.0e6;
  real    jitter = 0.0;
  real    dnl [0:31];
  integer seed = 20240611;
  logic   running = 1'b0;
  logic   stuck = 1'b0;
  logic [4:0] code_dac;

  assign #(DAC_DELAY) code_dac = code;

  function automatic real frequency(input int c);
    frequency = f16 * (50.0 + c + dnl[c]) / 66.0;
  endfunction

  function automatic real uniform();
    uniform = ($random(seed) % 100000) / 100000.0;
  endfunction

  always begin
    if (!running) begin
      osc = stuck;
      @(running or stuck);
    end else begin
      #(0.5e9 / frequency(code_dac) * (1.0 + jitter * uniform()));
      if (running) osc = ~osc;
    end
  end

  // Results
  integer failures = 0;
  integer cases = 0;
  real    worst_error = 0.0;
  real    longest_us = 0.0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL: %s", message);
  endtask

  function automatic real error_of(input int c);
    error_of = frequency(c) / F_TARGET - 1.0;
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // Pulse start and wait for the search to end
  task automatic run_search(output real took_us, output bit ended);
    realtime t0;
    @(negedge clk);
    start = 1'b1;
    t0 = $realtime;
    repeat (4) @(negedge clk);
    start = 1'b0;
    ended = 1'b0;
    fork : wait_end
      begin
        wait (!busy && (done || fault));
        ended = 1'b1;
        disable wait_end;
      end
      begin
        #400000;
        disable wait_end;
      end
    join
    took_us = ($realtime - t0) / 1000.0;

    // Read the outputs away from the clock edge, as a netlist settles after it
    @(negedge clk);
  endtask

  // One search at one process point
  task automatic check_case(input real f16_hz, input real jitter_amp, input real dnl_amp);
    int    best;
    real   err;
    real   took_us;
    real   limit_us;
    bit    ended;

    f16 = f16_hz;
    jitter = jitter_amp;
    for (int c = 0; c < 32; c++) dnl[c] = dnl_amp * uniform();
    best = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(error_of(c)) < magnitude(error_of(best))) best = c;

    // Start from a random oscillator phase
    running = 1'b0;
    #(1000.0 + 500.0 * magnitude(uniform()));
    running = 1'b1;
    #5000;

    run_search(took_us, ended);
    cases = cases + 1;
    err = error_of(code);
    limit_us = f16_hz < F_TARGET ? 120.0 * F_TARGET / f16_hz : 120.0;
    $display("case %0d: f16 = %.3f MHz  best %0d (%+.2f %%)  found %0d (%+.2f %%)  %.1f us",
             cases, f16_hz / 1e6, best, 100.0 * error_of(best), code, 100.0 * err, took_us);

    if (!ended) fail($sformatf("f16 = %.3f MHz: the search did not end", f16_hz / 1e6));
    else if (fault || !done)
      fail($sformatf("f16 = %.3f MHz: done %b fault %b", f16_hz / 1e6, done, fault));
    else if (code != best && magnitude(err) > magnitude(error_of(best)) + TOLERANCE)
      fail($sformatf("f16 = %.3f MHz: code %0d, best %0d", f16_hz / 1e6, code, best));
    if (ended && magnitude(err) > TRIM_LIMIT)
      fail($sformatf("f16 = %.3f MHz: error %.2f %% beyond the trim limit", f16_hz / 1e6, 100.0 * err));
    if (took_us > limit_us)
      fail($sformatf("f16 = %.3f MHz: search took %.1f us, limit %.1f us", f16_hz / 1e6, took_us, limit_us));

    if (ended && magnitude(err) > worst_error) worst_error = magnitude(err);
    if (f16_hz >= F_TARGET && took_us > longest_us) longest_us = took_us;
  endtask

  // A stopped oscillator must end the search with fault set and code at 16
  task automatic check_timeout(input logic level);
    real took_us;
    bit  ended;
    running = 1'b0;
    stuck = level;
    #2000;
    run_search(took_us, ended);
    $display("time-out, oscillator held at %b: code %0d busy %b done %b fault %b after %.1f us",
             level, code, busy, done, fault, took_us);
    if (!ended || !fault || done || busy || code != 5'd16)
      fail($sformatf("time-out with the oscillator held at %b", level));
    stuck = 1'b0;
  endtask

  // Load takes code_in while idle, and is ignored during a search
  task automatic check_load();
    real took_us;
    bit  ended;
    f16 = 2.0e6;
    jitter = 0.0;
    for (int c = 0; c < 32; c++) dnl[c] = 0.0;
    running = 1'b1;

    code_in = 5'd5;
    @(negedge clk) load = 1'b1;
    repeat (4) @(negedge clk);
    load = 1'b0;
    $display("load: code %0d done %b", code, done);
    if (code != 5'd5 || done) fail($sformatf("load of 5 gave code %0d, done %b", code, done));

    code_in = 5'd27;
    @(negedge clk) load = 1'b1;
    repeat (4) @(negedge clk);
    load = 1'b0;
    if (code != 5'd27) fail($sformatf("load of 27 gave code %0d", code));

    // Start during load: the search runs, and code follows it
    fork
      run_search(took_us, ended);
      begin
        repeat (40) @(negedge clk);
        code_in = 5'd3;
        load = 1'b1;
        repeat (200) @(negedge clk);
        if (code == 5'd3) fail("load changed code during a search");
        load = 1'b0;
      end
    join
    $display("load during a search: code %0d done %b", code, done);
    if (!ended || !done || code != 5'd16) fail($sformatf("search beside a load gave code %0d", code));

    // A second start during a search is ignored
    fork
      run_search(took_us, ended);
      begin
        #20000;
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
      end
    join
    $display("restart during a search: code %0d done %b after %.1f us", code, done, took_us);
    if (!ended || !done || code != 5'd16 || took_us > 120.0)
      fail($sformatf("start during a search gave code %0d after %.1f us", code, took_us));
  endtask

  initial begin
    real f;
    for (int c = 0; c < 32; c++) dnl[c] = 0.0;

    // Reset
    #200;
    rst_n = 1'b1;
    #500;
    if (code != 5'd16 || busy || done || fault)
      fail($sformatf("after reset: code %0d busy %b done %b fault %b", code, busy, done, fault));

    // Process spread, ideal oscillator
    for (int step = 0; step <= 18; step++) check_case(1.6e6 + step * 0.05e6, 0.0, 0.0);

    // Random process points with period jitter and nonlinearity
    for (int n = 0; n < 16; n++) begin
      f = 1.6e6 + 0.9e6 * magnitude(uniform());
      check_case(f, 0.005, 0.3);
    end

    check_timeout(1'b0);
    check_timeout(1'b1);

    // A search after a fault clears it
    check_case(1.8e6, 0.0, 0.0);

    check_load();

    $display("cases = %0d", cases);
    $display("worst_error_pct = %.3f", 100.0 * worst_error);
    $display("longest_search_us = %.1f", longest_us);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
