// Self-checking testbench of the preset sequencer.
`timescale 1ps / 1ps

module aegeq_ctrl_tb;

  localparam int PRESET_CYCLES = 5;
  localparam int PERIOD = 2000;  // 500 MHz

  logic clk = 1'b0;
  logic rst_n;  // unknown until the power-up reset arrives
  logic en1, en2;
  int failures = 0;
  int unknowns = 0;
  int cycle;

  aegeq_ctrl #(.PRESET_CYCLES(PRESET_CYCLES)) dut (.clk, .rst_n, .en1, .en2);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input logic want1, input logic want2, input string what);
    if ((^{en1, en2}) === 1'bx) begin
      unknowns++;
      $display("unknown output %s: en1=%b en2=%b at %0t", what, en1, en2, $time);
    end else if (en1 !== want1 || en2 !== want2) begin
      failures++;
      $display("fail %s: en1=%b en2=%b, want %b %b at %0t", what, en1, en2, want1, want2, $time);
    end
  endtask

  // reset pulse of one clock, from a falling edge
  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(1'b1, 1'b1, "asynchronous reset");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // one release: preset held, en1 drops, en2 one clock later, both stay low
  task automatic release_sequence(input string what);
    for (cycle = 0; cycle < PRESET_CYCLES; cycle++) begin
      @(posedge clk) #1;
      check(1'b1, 1'b1, $sformatf("%s preset cycle %0d", what, cycle));
    end
    @(posedge clk) #1;
    check(1'b0, 1'b1, {what, " en1 released"});
    @(posedge clk) #1;
    check(1'b0, 1'b0, {what, " en2 released"});
    repeat (6) begin
      @(posedge clk) #1;
      check(1'b0, 1'b0, {what, " adapting"});
    end
  endtask

  initial begin
    // RESET FROM POWER-UP
    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 8);
    check(1'b1, 1'b1, "in reset");
    repeat (3) @(negedge clk);
    check(1'b1, 1'b1, "reset held");
    rst_n = 1'b1;
    release_sequence("first");

    // RESET WHILE ADAPTING
    reset_pulse();
    release_sequence("second");

    // RESET BETWEEN THE TWO RELEASES
    reset_pulse();
    repeat (PRESET_CYCLES + 1) @(posedge clk);
    #1;
    check(1'b0, 1'b1, "third en1 released");
    reset_pulse();
    release_sequence("third");

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
