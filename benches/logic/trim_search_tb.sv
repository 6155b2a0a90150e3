// Trim search against an oscillator model

`timescale 1ns / 1ps

module trim_search_tb;

  localparam int  TARGET     = 256;
  localparam real F_TARGET   = 2.0e6;
  localparam real CLK_HALF   = 31.25;
  localparam real TRIM_LIMIT = 0.02;
  // Code to frequency: level shifters and DAC switching, then the gain cells' settling
  localparam real DAC_DELAY  = 100.0;
  localparam real SETTLE_TAU = 500.0;
  // A count lies within one count of the model's, and the jitter adds up to 0.3
  localparam real COUNT_SPREAD  = 1.0;
  localparam real JITTER_SPREAD = 0.3;
  // Longest search at f16 of 2 MHz and above, scaled by 2 MHz/f16 below
  localparam real SEARCH_LIMIT_US = 150.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  wire        osc;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic [4:0] code;
  logic       busy;
  logic       done;
  logic       fault;

  trim_search dut (.*);

  always #(CLK_HALF) clk = ~clk;

  // Oscillator model and its disturbances
  real    f16 = 2.0e6;
  real    f_fixed = 0.0;
  real    jitter = 0.0;
  real    dnl [0:31];
  real    f_now = 2.0e6;
  real    half_ns;
  real    goal;
  real    startup_offset = 0.0;
  real    startup_tau = 10000.0;
  real    started_at = 0.0;
  integer case_seed = 20240611;
  integer jitter_seed = 7;
  integer noise_seed = 11;
  logic   running = 1'b0;
  logic   stuck = 1'b0;
  logic   osc_model = 1'b0;
  logic   glitch = 1'b0;
  logic   noise = 1'b0;
  logic   noise_on = 1'b0;
  logic [4:0] code_dac;

  assign #(DAC_DELAY) code_dac = code;
  assign osc = noise_on ? noise : (osc_model | glitch);

  // Frequency of a code under the linear law with the case's nonlinearity
  function automatic real frequency(input int c);
    frequency = f16 * (50.0 + c + dnl[c]) / 66.0;
  endfunction

  // Frequency that the model settles to, with a start-up error that decays after the oscillator starts
  function automatic real model_goal();
    model_goal = (f_fixed > 0.0 ? f_fixed : frequency(code_dac)) *
                 (1.0 + startup_offset * $exp(-($realtime - started_at) / startup_tau));
  endfunction

  // Separate generators for the cases, the jitter and the comparator noise, each in (-1, 1)
  function automatic real case_draw();
    case_draw = ($random(case_seed) % 100000) / 100000.0;
  endfunction

  function automatic real jitter_draw();
    jitter_draw = ($random(jitter_seed) % 100000) / 100000.0;
  endfunction

  function automatic real noise_draw();
    noise_draw = ($random(noise_seed) % 100000) / 100000.0;
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // Move the frequency towards the code's over each half period
  always begin
    if (!running) begin
      osc_model = stuck;
      @(running or stuck);
      f_now = model_goal();
    end else begin
      half_ns = 0.5e9 / f_now * (1.0 + jitter * jitter_draw());
      #(half_ns);
      goal = model_goal();
      f_now = goal + (f_now - goal) * $exp(-half_ns / SETTLE_TAU);
      if (running) osc_model = ~osc_model;
    end
  end

  // Comparator toggling on noise with the core stopped
  always begin
    if (!noise_on) @(noise_on);
    else begin
      #(20.0 + 280.0 * magnitude(noise_draw()));
      noise = ~noise;
    end
  end

  // Results
  integer failures = 0;
  integer cases = 0;
  integer out_of_range = 0;
  integer disturbed = 0;
  integer retries = 0;
  integer count_checks = 0;
  real    worst_error = 0.0;
  real    worst_excess = 0.0;
  real    worst_deviation = 0.0;
  real    shortest_us = 1.0e9;
  real    longest_us = 0.0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL: %s", message);
  endtask

  function automatic real error_of(input int c);
    error_of = frequency(c) / F_TARGET - 1.0;
  endfunction

  // Distance of a code's count from the target, in counts
  function automatic real distance(input int c);
    distance = magnitude(TARGET * F_TARGET / frequency(c) - TARGET);
  endfunction

  function automatic int best_by_count();
    best_by_count = 0;
    for (int c = 1; c < 32; c++)
      if (distance(c) < distance(best_by_count)) best_by_count = c;
  endfunction

  function automatic int best_by_error();
    best_by_error = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(error_of(c)) < magnitude(error_of(best_by_error))) best_by_error = c;
  endfunction

  function automatic real search_limit_us();
    search_limit_us = f16 < F_TARGET ? SEARCH_LIMIT_US * F_TARGET / f16 : SEARCH_LIMIT_US;
  endfunction

  function automatic void set_dnl(input real amplitude);
    for (int c = 0; c < 32; c++) dnl[c] = amplitude * case_draw();
  endfunction

`ifdef PROBE_INTERNALS
  // Record each finished measurement with the design's own count
  int measured_code [$];
  int measured_count [$];

  always @(posedge clk)
    if (dut.measure_end === 1'b1) begin
      measured_code.push_back(dut.code);
      measured_count.push_back(dut.count);
    end

  function automatic int offset(input int n);
    offset = n >= TARGET ? n - TARGET : TARGET - n;
  endfunction

  function automatic bit moved(input int n, input int first);
    moved = n - first > 2 || first - n > 2;
  endfunction

  // Check each count against the model, then replay the search from the design's counts
  task automatic replay(input real spread, output int pick, output string problem);
    int  c = 16;
    int  k = 0;
    int  low = 0;
    int  high = 0;
    real expected;
    pick = -1;
    problem = "";

    for (int i = 0; i < measured_code.size(); i++) begin
      expected = TARGET * F_TARGET / frequency(measured_code[i]);
      count_checks = count_checks + 1;
      if (magnitude(measured_count[i] - expected) > worst_deviation)
        worst_deviation = magnitude(measured_count[i] - expected);
      if (magnitude(measured_count[i] - expected) >= spread && problem == "")
        problem = $sformatf("code %0d counted %0d, the model gives %.2f", measured_code[i], measured_count[i], expected);
    end
    if (problem != "") return;

    // Binary search over the five bits
    for (int b = 4; b >= 0; b--) begin
      if (k >= measured_code.size() || measured_code[k] != c) begin
        problem = $sformatf("measurement %0d was not of trial code %0d", k + 1, c);
        return;
      end
      if (measured_count[k] >= TARGET) low = measured_count[k];
      else begin
        c = c & ~(1 << b);
        high = measured_count[k];
      end
      if (b > 0) c = c | (1 << (b - 1));
      k++;
    end

    // Code 0, when no trial was kept
    if (c == 0) begin
      if (k >= measured_code.size() || measured_code[k] != 0) begin
        problem = "code 0 was not measured after every trial ran fast";
        return;
      end
      low = measured_count[k];
      k++;
    end

    // Recounts of the final pair and the pick
    if (k >= measured_code.size() || measured_code[k] != c || moved(measured_count[k], low)) begin
      problem = $sformatf("no steady recount of code %0d", c);
      return;
    end
    low = measured_count[k];
    k++;
    if (c == 31) pick = 31;
    else begin
      if (k >= measured_code.size() || measured_code[k] != c + 1 || moved(measured_count[k], high)) begin
        problem = $sformatf("no steady recount of code %0d", c + 1);
        return;
      end
      pick = offset(low) <= offset(measured_count[k]) ? c : c + 1;
      k++;
    end
    if (k != measured_code.size()) problem = $sformatf("%0d measurements where the search needs %0d", measured_code.size(), k);
  endtask
`endif

  // Pulse start and wait for the search to end
  task automatic run_search(input int width, input real wait_us, output real took_us, output bit ended);
    realtime t0;
`ifdef PROBE_INTERNALS
    measured_code.delete();
    measured_count.delete();
`endif
    @(negedge clk);
    start = 1'b1;
    t0 = $realtime;
    repeat (width) @(negedge clk);
    start = 1'b0;
    ended = 1'b0;
    fork : wait_end
      begin
        wait (busy);
        wait (!busy && (done || fault));
        ended = 1'b1;
        disable wait_end;
      end
      begin
        #(wait_us * 1000.0);
        disable wait_end;
      end
    join
    took_us = ($realtime - t0) / 1000.0;

    // Read the outputs away from the clock edge, as a netlist settles after it
    @(negedge clk);
  endtask

  // Restart the oscillator from a random phase
  task automatic restart_oscillator();
    f_fixed = 0.0;
    noise_on = 1'b0;
    glitch = 1'b0;
    stuck = 1'b0;
    running = 1'b0;
    #(1000.0 + 500.0 * magnitude(case_draw()));
    started_at = $realtime;
    running = 1'b1;
    #5000;
  endtask

  // Load a code through the load pin, with code_in steady from load's rise until four cycles after it
  task automatic load_code(input logic [4:0] value, input int width);
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    repeat (width) @(negedge clk);
    load = 1'b0;
    repeat (4) @(negedge clk);
  endtask

  // A found code must be the best by count, or its neighbour less than two counts further off
  function automatic bit acceptable(input int found, input real slack);
    int best;
    best = best_by_count();
    acceptable = found == best ||
                 ((found - best == 1 || best - found == 1) && distance(found) - distance(best) < 2.0 + slack);
  endfunction

  // One clean search at one process point, with the nonlinearity already drawn
  task automatic check_case(input string name, input real f16_hz, input real jitter_amp, input int preset);
    int    best;
    int    pick;
    real   err;
    real   took_us;
    real   excess;
    bit    ended;
    string problem;

    f16 = f16_hz;
    jitter = jitter_amp;
    best = best_by_error();
    restart_oscillator();
    if (preset >= 0) load_code(5'(preset), 4);

    run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
    cases = cases + 1;
    err = error_of(code);
    $display("case %0d (%s): f16 = %.4f MHz  best %0d (%+.2f %%)  found %0d (%+.2f %%)  %.1f us",
             cases, name, f16_hz / 1e6, best, 100.0 * error_of(best), code, 100.0 * err, took_us);

    if (!ended) fail($sformatf("f16 = %.4f MHz: the search did not end", f16_hz / 1e6));
    else if (fault || !done)
      fail($sformatf("f16 = %.4f MHz: done %b fault %b", f16_hz / 1e6, done, fault));
    else if (!acceptable(code, jitter_amp > 0.0 ? 0.25 : 0.0))
      fail($sformatf("f16 = %.4f MHz: code %0d, best by count %0d, distances %.2f and %.2f counts",
                     f16_hz / 1e6, code, best_by_count(), distance(code), distance(best_by_count())));

    // The 2 % limit holds the logic wherever the DAC reaches it
    if (ended && magnitude(err) > TRIM_LIMIT) begin
      if (magnitude(error_of(best)) > TRIM_LIMIT) begin
        out_of_range = out_of_range + 1;
        $display("OUT OF RANGE: f16 = %.4f MHz: the best code %0d gives %+.2f %%", f16_hz / 1e6, best,
                 100.0 * error_of(best));
      end else
        fail($sformatf("f16 = %.4f MHz: error %.2f %% beyond the trim limit", f16_hz / 1e6, 100.0 * err));
    end
    if (took_us > search_limit_us())
      fail($sformatf("f16 = %.4f MHz: search took %.1f us, limit %.1f us", f16_hz / 1e6, took_us, search_limit_us()));

`ifdef PROBE_INTERNALS
    replay(COUNT_SPREAD + (jitter_amp > 0.0 ? JITTER_SPREAD : 0.0), pick, problem);
    if (problem != "") fail($sformatf("f16 = %.4f MHz: %s", f16_hz / 1e6, problem));
    else if (ended && code != pick)
      fail($sformatf("f16 = %.4f MHz: picked %0d where the design's counts give %0d", f16_hz / 1e6, code, pick));
`endif

    if (ended && magnitude(error_of(best)) <= TRIM_LIMIT && magnitude(err) > worst_error) worst_error = magnitude(err);
    excess = distance(code) - distance(best_by_count());
    if (ended && excess > worst_excess) worst_excess = excess;
    if (ended && took_us > longest_us) longest_us = took_us;
    if (ended && took_us < shortest_us) shortest_us = took_us;
  endtask

  // A disturbed search must end with an acceptable code, or with fault unless it must recover
  task automatic judge(input string name, input bit must_recover, input bit must_fault, input real took_us, input bit ended);
    bit again = 1'b0;
`ifdef PROBE_INTERNALS
    again = dut.retried;
`endif
    disturbed = disturbed + 1;
    if (again) retries = retries + 1;
    if (!ended) fail($sformatf("%s: the search did not end", name));
    else if (must_fault && (!fault || done || code != 5'd16))
      fail($sformatf("%s: code %0d done %b fault %b, where fault must end it", name, code, done, fault));
    else if (!must_fault && fault && must_recover)
      fail($sformatf("%s: fault after one disturbance", name));
    else if (!must_fault && done && (!acceptable(code, 0.0) || magnitude(error_of(code)) > TRIM_LIMIT))
      fail($sformatf("%s: code %0d (%+.2f %%) with done, best %0d (%+.2f %%)", name, code,
                     100.0 * error_of(code), best_by_error(), 100.0 * error_of(best_by_error())));
    else if (!must_fault && !done && !fault)
      fail($sformatf("%s: neither done nor fault", name));
    if (ended && !must_fault && took_us > 2.0 * search_limit_us() + 10.0)
      fail($sformatf("%s: search took %.1f us", name, took_us));
  endtask

  // One glitch on osc, 60 ns after a falling edge of the oscillator, at_us after start
  task automatic glitch_case(input string name, input real f16_hz, input real at_us, input real width_ns,
                             input bit must_recover, input bit quiet);
    real took_us;
    bit  ended;
    f16 = f16_hz;
    jitter = 0.0;
    restart_oscillator();
    fork
      run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
      begin
        #(at_us * 1000.0);
        @(negedge osc_model);
        #60 glitch = 1'b1;
        #(width_ns) glitch = 1'b0;
      end
    join
    if (!quiet)
      $display("%s: f16 = %.3f MHz, %.0f ns glitch at %.0f us: code %0d (%+.2f %%) done %b fault %b after %.1f us",
               name, f16_hz / 1e6, width_ns, at_us, code, 100.0 * error_of(code), done, fault, took_us);
    judge($sformatf("%s at %.0f us", name, at_us), must_recover, 1'b0, took_us, ended);
  endtask

  // A glitch shorter than a clk period after every falling edge, through the whole search
  task automatic chatter_case(input real f16_hz, input real width_ns);
    real took_us;
    bit  ended;
    f16 = f16_hz;
    jitter = 0.0;
    restart_oscillator();
    fork
      begin
        run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
        disable chatter;
      end
      begin : chatter
        forever begin
          @(negedge osc_model);
          #60 glitch = 1'b1;
          #(width_ns) glitch = 1'b0;
        end
      end
    join
    $display("%.0f ns glitch in every period: f16 = %.3f MHz: code %0d (%+.2f %%) done %b fault %b after %.1f us",
             width_ns, f16_hz / 1e6, code, 100.0 * error_of(code), done, fault, took_us);
    judge("glitch in every period", 1'b1, 1'b0, took_us, ended);
    if (took_us > search_limit_us()) fail($sformatf("glitch in every period: search took %.1f us", took_us));
  endtask

  // A glitch at every second microsecond of the search
  task automatic glitch_sweep(input real f16_hz, input real width_ns);
    int failed_before = failures;
    int retried_before = retries;
    int searches = 0;
    for (real at = 1.0; at < 142.0; at += 2.0) begin
      glitch_case("glitch sweep", f16_hz, at, width_ns, 1'b1, 1'b1);
      searches++;
    end
    $display("glitch sweep at f16 = %.2f MHz, %.0f ns: %0d searches, %0d retried, %0d failed",
             f16_hz / 1e6, width_ns, searches, retries - retried_before, failures - failed_before);
  endtask

  // The oscillator stops for length_us at at_us after start, or for good with a negative length
  task automatic dropout_case(input string name, input real f16_hz, input real at_us, input real length_us,
                              input bit must_fault);
    real took_us;
    bit  ended;
    f16 = f16_hz;
    jitter = 0.0;
    restart_oscillator();
    fork
      run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
      begin
        #(at_us * 1000.0);
        running = 1'b0;
        if (length_us > 0.0) begin
          #(length_us * 1000.0);
          running = 1'b1;
        end
      end
    join
    $display("%s: f16 = %.3f MHz: code %0d (%+.2f %%) done %b fault %b after %.1f us",
             name, f16_hz / 1e6, code, 100.0 * error_of(code), done, fault, took_us);
    judge(name, 1'b1, must_fault, took_us, ended);
  endtask

  // Search started 5 us after the oscillator, while its frequency still settles from its start-up error
  task automatic startup_case(input real f16_hz, input real offset, input real tau_us);
    real took_us;
    bit  ended;
    f16 = f16_hz;
    jitter = 0.0;
    startup_offset = offset;
    startup_tau = tau_us * 1000.0;
    restart_oscillator();
    run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
    $display("start-up error %+.0f %% settling over %.0f us: f16 = %.3f MHz: code %0d (%+.2f %%) done %b fault %b after %.1f us",
             100.0 * offset, tau_us, f16_hz / 1e6, code, 100.0 * error_of(code), done, fault, took_us);
    judge("start-up error", 1'b1, 1'b0, took_us, ended);
    startup_offset = 0.0;
  endtask

  // Osc from a dead core, a stuck level or a fixed wrong frequency must end with fault
  task automatic broken_case(input string name, input int kind, input real f_hz, input real limit_us);
    real took_us;
    bit  ended;
    restart_oscillator();
    case (kind)
      0: begin running = 1'b0; stuck = 1'b0; end
      1: begin running = 1'b0; stuck = 1'b1; end
      2: begin running = 1'b0; noise_on = 1'b1; end
      default: f_fixed = f_hz;
    endcase
    #2000;
    run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
    $display("%s: code %0d busy %b done %b fault %b after %.1f us", name, code, busy, done, fault, took_us);
    judge(name, 1'b0, 1'b1, took_us, ended);
    if (ended && took_us > limit_us) fail($sformatf("%s: fault after %.1f us, limit %.1f us", name, took_us, limit_us));
    noise_on = 1'b0;
    stuck = 1'b0;
    f_fixed = 0.0;
  endtask

  // Load takes code_in on its rising edge while idle, and is ignored during a search
  task automatic check_load();
    real took_us;
    bit  ended;
    int  result;
    f16 = 1.75e6;
    jitter = 0.0;
    set_dnl(0.0);
    restart_oscillator();

    load_code(5'd5, 4);
    $display("load: code %0d done %b", code, done);
    if (code != 5'd5 || done) fail($sformatf("load of 5 gave code %0d, done %b", code, done));

    // Shortest pulse, two cycles
    load_code(5'd27, 2);
    if (code != 5'd27) fail($sformatf("load of 27 in two cycles gave code %0d", code));

    // code_in changes four cycles after load rises, and again while load stays high
    @(negedge clk);
    code_in = 5'd9;
    load = 1'b1;
    repeat (4) @(negedge clk);
    code_in = 5'd22;
    repeat (8) @(negedge clk);
    code_in = 5'd2;
    repeat (4) @(negedge clk);
    load = 1'b0;
    code_in = 5'd30;
    repeat (8) @(negedge clk);
    $display("load with code_in changed after four cycles: code %0d", code);
    if (code != 5'd9) fail($sformatf("code_in changed after its hold gave code %0d", code));

    // Load raised during a search and held high past its end
    code_in = 5'd3;
    fork
      run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
      begin
        repeat (40) @(negedge clk);
        load = 1'b1;
      end
    join
    result = code;
    repeat (100) @(negedge clk);
    $display("load held high through a search: code %0d done %b, then %0d done %b", result, ended, code, done);
    if (!ended || !acceptable(result, 0.0) || code != result || !done)
      fail($sformatf("load held through a search: result %0d, then code %0d done %b", result, code, done));
    load = 1'b0;
    repeat (4) @(negedge clk);

    // Load pulsed during a search
    fork
      run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
      begin
        repeat (400) @(negedge clk);
        load_code(5'd3, 4);
      end
    join
    $display("load during a search: code %0d done %b", code, done);
    if (!ended || !done || !acceptable(code, 0.0)) fail($sformatf("load during a search gave code %0d", code));

    // A second start during a search is ignored
    fork
      run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
      begin
        #20000;
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
      end
    join
    $display("restart during a search: code %0d done %b after %.1f us", code, done, took_us);
    if (!ended || !done || !acceptable(code, 0.0) || took_us > search_limit_us())
      fail($sformatf("start during a search gave code %0d after %.1f us", code, took_us));

    // Shortest start pulse, two cycles
    run_search(2, 4.0 * SEARCH_LIMIT_US, took_us, ended);
    if (!ended || !done || !acceptable(code, 0.0)) fail($sformatf("start of two cycles gave code %0d", code));
  endtask

  // Start held high while reset is released is not a start
  task automatic check_start_at_reset();
    real took_us;
    bit  ended;
    rst_n = 1'b0;
    start = 1'b1;
    load = 1'b1;
    code_in = 5'd1;
    #300 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    $display("start and load high across reset: code %0d busy %b", code, busy);
    if (busy || code != 5'd16) fail($sformatf("start and load held across reset: code %0d busy %b", code, busy));
    start = 1'b0;
    load = 1'b0;
    repeat (4) @(negedge clk);
    run_search(4, 4.0 * SEARCH_LIMIT_US, took_us, ended);
    if (!ended || !done || !acceptable(code, 0.0)) fail($sformatf("search after reset gave code %0d", code));
  endtask

  // Frozen f16 values of the earlier random cases
  real earlier [16] = '{1.628215e6, 2.219254e6, 1.819249e6, 2.291749e6, 2.195440e6, 2.005810e6, 2.310658e6,
                        2.177359e6, 1.916872e6, 1.770739e6, 2.247406e6, 2.145157e6, 2.281426e6, 2.450815e6,
                        1.866751e6, 2.498191e6};

  int  low_codes [3] = '{4, 16, 27};
  real fractions [3] = '{0.2, 0.5, 0.8};

  initial begin
    real f;
    set_dnl(0.0);

`ifdef PROBE_INTERNALS
    $display("internal probes: on");
`else
    $display("internal probes: off");
`endif

    // Reset
    #200;
    rst_n = 1'b1;
    #500;
    if (code != 5'd16 || busy || done || fault)
      fail($sformatf("after reset: code %0d busy %b done %b fault %b", code, busy, done, fault));

    // Process spread, ideal oscillator
    for (int step = 0; step <= 18; step++) check_case("spread", 1.6e6 + step * 0.05e6, 0.0, -1);

    // Earlier random process points, with period jitter and nonlinearity
    for (int n = 0; n < 16; n++) begin
      set_dnl(0.3);
      check_case("jitter", earlier[n], 0.005, -1);
    end

    // 2 MHz at 0.2, 0.5 and 0.8 of the step above codes 4, 16 and 27
    set_dnl(0.0);
    foreach (low_codes[i])
      foreach (fractions[j])
        check_case("crossing", F_TARGET * 66.0 / (50.0 + low_codes[i] + fractions[j]), 0.0, -1);

    // Every trial fast, so code 0 is measured; 2.7 MHz is beyond the DAC's range
    check_case("code 0", 2.6e6, 0.0, -1);
    check_case("code 0", 2.7e6, 0.0, -1);

    // A code change of 16 before the first trial
    check_case("settling", 2.0e6, 0.0, 0);
    check_case("settling", 1.95e6, 0.0, 31);

    // Nonlinearity at either end of the range
    set_dnl(0.0);
    dnl[31] = -0.3;
    check_case("range", 1.601e6, 0.0, -1);
    set_dnl(0.0);
    dnl[2] = -0.3;
    dnl[3] = 0.3;
    check_case("nonlinearity", 2.5081e6, 0.0, -1);

    // New random process points, with period jitter and nonlinearity
    for (int n = 0; n < 16; n++) begin
      f = 1.6e6 + 0.9e6 * magnitude(case_draw());
      set_dnl(0.3);
      check_case("random", f, 0.005, -1);
    end
    set_dnl(0.0);

    // Glitches and dropouts on osc
    glitch_case("one glitch", 1.95e6, 10.0, 70.0, 1'b1, 1'b0);
    glitch_case("one glitch", 1.95e6, 10.0, 110.0, 1'b1, 1'b0);
    chatter_case(1.95e6, 40.0);
    glitch_sweep(1.70e6, 110.0);
    glitch_sweep(1.95e6, 110.0);
    glitch_sweep(2.30e6, 110.0);
    dropout_case("2 us dropout", 2.05e6, 10.0, 2.0, 1'b0);
    dropout_case("6 us dropout", 2.05e6, 10.0, 6.0, 1'b0);
    dropout_case("oscillator stops at 45 us", 1.95e6, 45.0, -1.0, 1'b1);
    startup_case(1.966e6, 0.08, 10.0);

    // Broken oscillators
    broken_case("oscillator held at 0", 0, 0.0, 20.0);
    broken_case("oscillator held at 1", 1, 0.0, 20.0);
    for (int n = 0; n < 50; n++) broken_case("dead core, comparator on noise", 2, 0.0, 20.0);
    broken_case("oscillator at 200 kHz", 3, 0.2e6, 20.0);
    broken_case("oscillator at 3.8 MHz", 3, 3.8e6, SEARCH_LIMIT_US);

    // A search after a fault clears it
    set_dnl(0.0);
    check_case("after fault", 1.8e6, 0.0, -1);

    check_load();
    check_start_at_reset();

    $display("cases = %0d", cases);
    $display("out_of_range = %0d", out_of_range);
    $display("disturbed = %0d", disturbed);
    $display("worst_error_pct = %.3f", 100.0 * worst_error);
    $display("worst_excess_counts = %.2f", worst_excess);
    $display("shortest_search_us = %.1f", shortest_us);
    $display("longest_search_us = %.1f", longest_us);
`ifdef PROBE_INTERNALS
    $display("retried = %0d", retries);
    $display("count_checks = %0d", count_checks);
    $display("worst_count_deviation = %.3f", worst_deviation);
`endif
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
