// Trim search outputs and registers after reset

`timescale 1ns / 1ps

module trim_search_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       osc = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic [4:0] code;
  logic       busy;
  logic       done;
  logic       fault;

  trim_search dut (.*);

  always #31.25 clk = ~clk;
  always #250 osc = ~osc;

  integer unknowns = 0;
  integer samples = 0;
  integer registers = 0;

  // Report every unknown output bit
  task automatic check_outputs(input string when);
    logic [7:0] outputs;
    string names [8] = '{"fault", "done", "busy", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]"};
    outputs = {code, busy, done, fault};
    samples = samples + 1;
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknowns = unknowns + 1;
        $display("UNKNOWN: %s is %b %s (t = %.1f ns)", names[i], outputs[i], when, $realtime);
      end
  endtask

  // Report every internal register with an unknown bit; the RTL only, as a netlist renames them
  task automatic check_register(input string name, input logic [15:0] value, input string when);
    registers = registers + 1;
    if ($isunknown(value)) begin
      unknowns = unknowns + 1;
      $display("UNKNOWN: register %s is %b %s (t = %.1f ns)", name, value, when, $realtime);
    end
  endtask

  task automatic check(input string when);
    check_outputs(when);
`ifdef PROBE_INTERNALS
    check_register("reset_sync", 16'(dut.reset_sync), when);
    check_register("osc_sync", 16'(dut.osc_sync), when);
    check_register("osc_level", 16'(dut.osc_level), when);
    check_register("start_sync", 16'(dut.start_sync), when);
    check_register("load_sync", 16'(dut.load_sync), when);
    check_register("state", 16'(dut.state), when);
    check_register("phase", 16'(dut.phase), when);
    check_register("bit_index", 16'(dut.bit_index), when);
    check_register("edges", 16'(dut.edges), when);
    check_register("count", 16'(dut.count), when);
    check_register("quiet", 16'(dut.quiet), when);
    check_register("last_quiet", 16'(dut.last_quiet), when);
    check_register("count_low", 16'(dut.count_low), when);
    check_register("count_high", 16'(dut.count_high), when);
    check_register("retried", 16'(dut.retried), when);
`endif
  endtask

  initial begin
`ifdef PROBE_INTERNALS
    $display("internal probes: on");
`else
    $display("internal probes: off");
`endif

    // Assert reset away from the clock edge, before any register has a value
    #10 rst_n = 1'b0;
    #1 check("just after reset is asserted");
    repeat (8) begin
      @(negedge clk);
      check("during reset");
    end

    // Release reset between clock edges, then watch the idle block
    #7 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      check("after reset");
    end
    $display("reset: code %0d busy %b done %b fault %b", code, busy, done, fault);

    // Reset again in the middle of a search
    @(negedge clk) start = 1'b1;
    repeat (300) @(negedge clk);
    start = 1'b0;
    #13 rst_n = 1'b0;
    #1 check("just after reset during a search");
    repeat (4) @(negedge clk) check("during reset after a search");
    rst_n = 1'b1;
    repeat (50) @(negedge clk) check("after the second reset");
    $display("second reset: code %0d busy %b done %b fault %b", code, busy, done, fault);

    $display("samples = %0d", samples);
    $display("register_samples = %0d", registers);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
