// Trim search outputs after reset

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

  // Report every unknown output bit
  task automatic check(input string when);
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

  initial begin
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
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
