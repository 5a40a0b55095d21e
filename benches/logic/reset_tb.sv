`timescale 1ns/1ps

module reset_tb;

  localparam realtime T = 2000.0;

  logic clk = 1'b1;       // parked high, as phi1 is in power-down
  logic rst_n = 1'bx;     // unknown while the rail comes up
  logic run_clk = 1'b0;
  logic cds_hold, lpf_bypass, valid;
  bit   in_reset = 1'b0;
  int   reset_failures = 0;
  string step = "power-up";

  sequencer dut (.clk(clk), .rst_n(rst_n), .cds_hold(cds_hold), .lpf_bypass(lpf_bypass), .valid(valid));

  function automatic void fail(string message);
    reset_failures++;
    $display("FAIL at %0.3f ns [%s] %s: cds_hold %b, lpf_bypass %b, valid %b", $realtime, step, message,
             cds_hold, lpf_bypass, valid);
  endfunction

  function automatic void check_known(string when);
    if ((^{cds_hold, lpf_bypass, valid}) === 1'bx) fail({"unknown output ", when});
  endfunction

  function automatic void check_reset_levels(string when);
    if (cds_hold !== 1'b1 || lpf_bypass !== 1'b1 || valid !== 1'b0)
      fail({"not at the reset levels 1 1 0 ", when});
  endfunction

  always begin
    wait (run_clk);
    #(T / 2) clk = ~clk;
  end

  // known outputs after reset
  always @(cds_hold or lpf_bypass or valid or clk)
    if (in_reset) begin
      #(0.01);
      check_known("after reset");
      if (rst_n === 1'b0) check_reset_levels("in reset");
    end

  task automatic apply_reset(string name);
    step = name;
    rst_n = 1'b0;
    #(1.0);
    in_reset = 1'b1;
    check_known("1 ns after rst_n fell");
    check_reset_levels("1 ns after rst_n fell");
  endtask

  task automatic release_and_run(string name, int periods);
    step = name;
    @(posedge clk);
    #(T / 5);
    rst_n = 1'b1;
    repeat (periods) @(posedge clk);
  endtask

  initial begin
    #(5.0);
    apply_reset("reset with the clock parked");
    #(T);
    run_clk = 1'b1;
    repeat (4) @(posedge clk);
    check_reset_levels("after 4 clocks in reset");

    release_and_run("release", 16);
    if (cds_hold !== 1'b0 || lpf_bypass !== 1'b0 || valid !== 1'b1)
      fail("not at the final levels 0 0 1 after 16 clocks");

    // reset after valid and in the middle of the count
    apply_reset("reset after valid");
    repeat (2) @(posedge clk);
    release_and_run("release after a reset after valid", 3);
    @(negedge clk);
    apply_reset("reset in the middle of the sequence");
    repeat (2) @(posedge clk);
    release_and_run("release after a reset in the middle", 16);
    if (cds_hold !== 1'b0 || lpf_bypass !== 1'b0 || valid !== 1'b1)
      fail("not at the final levels 0 0 1 after 16 clocks");

    // unknown clock in reset
    apply_reset("reset with an unknown clock");
    run_clk = 1'b0;
    #(T);
    clk = 1'bx;
    #(T);
    in_reset = 1'b0;
    clk = 1'b1;
    #(1.0);
    in_reset = 1'b1;
    check_known("after the clock came back");
    check_reset_levels("after the clock came back");
    run_clk = 1'b1;
    release_and_run("release after an unknown clock", 16);
    if (cds_hold !== 1'b0 || lpf_bypass !== 1'b0 || valid !== 1'b1)
      fail("not at the final levels 0 0 1 after 16 clocks");

    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

endmodule
