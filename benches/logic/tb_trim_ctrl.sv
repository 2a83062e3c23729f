// Trim controller testbench
`timescale 1ns / 1ps

module tb_trim_ctrl;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dec;
  wire [4:0] code;
  wire half, cal, ready, wake;

  trim_ctrl dut (
      .clk  (clk),
      .rst_n(rst_n),
      .dec  (dec),
      .code (code),
      .half (half),
      .cal  (cal),
      .ready(ready),
      .wake (wake)
  );

  always #125 clk = ~clk;

  // Record inputs and outputs once a clock, at the falling edge, with +trace=FILE
  integer trace_file = 0;
  string trace_name;

  initial if ($value$plusargs("trace=%s", trace_name)) trace_file = $fopen(trace_name, "w");

  always @(negedge clk)
    if (trace_file != 0)
      $fwrite(trace_file, "%0d %b %b %b %b %b %b %b\n", $time, rst_n, dec, code, half, cal, ready, wake);

  integer failures = 0;
  integer x_after_reset = 0;

  // Latch model: offset in trim steps, positive favours dec = 1. The DAC moves the
  // threshold by half a step per unit of (2 code - 31 + half).
  real offset_steps;
  integer flip_vote;  // which vote of each bit the model gets wrong, -1 for none
  integer vote_count;
  logic pass_dec;  // drive dec straight through after ready
  logic forced_dec;

  function automatic logic model_dec(input real offset, input logic [4:0] c, input logic h);
    model_dec = (offset + (2.0 * c - 31.0 + h) / 2.0) > 0.0;
  endfunction

  // Reference result: the largest code whose decision is 0 without the half step
  function automatic integer expected_code(input real offset);
    integer c;
    expected_code = 0;
    for (c = 0; c < 32; c = c + 1) if (!model_dec(offset, c[4:0], 1'b0)) expected_code = c;
  endfunction

  always @(negedge clk) begin
    if (pass_dec) dec <= forced_dec;
    else if (cal) begin
      dec <= model_dec(offset_steps, code, half) ^ (vote_count % 5 == flip_vote);
      vote_count <= vote_count + 1;
    end else dec <= 1'b0;
  end

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s (offset %0.3f, code %0d, half %0d)", what, offset_steps, code, half);
    end
  endtask

  task automatic count_unknown();
    if ((^{code, half, cal, ready, wake}) === 1'bx) x_after_reset = x_after_reset + 1;
  endtask

  // Run one trim from reset and check its result
  task automatic run_trim(input real offset, input integer flip);
    integer clocks;
    integer want;
    offset_steps = offset;
    flip_vote = flip;
    vote_count = 0;
    pass_dec = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 count_unknown();
    check(code == 5'b01111 && half && !cal && !ready && !wake, "reset state");
    @(negedge clk) rst_n = 1'b1;
    clocks = 0;
    while (!ready && clocks < 60) begin
      @(posedge clk);
      #1 clocks = clocks + 1;
      if (!ready) check(cal, "cal held during the search");
      check(!wake, "wake low before ready");
    end
    want = expected_code(offset);
    check(ready, "ready within 60 clocks");
    check(clocks <= 40, "trim within 40 clocks");
    check(code == want[4:0], $sformatf("final code, want %0d", want));
    check(half, "half step added");
    check(!cal, "cal released");
  endtask

  integer k;
  real boundary;

  initial begin
    dec = 1'bx;
    offset_steps = 0.0;
    flip_vote = -1;
    vote_count = 0;
    pass_dec = 1'b0;
    forced_dec = 1'b0;

    // check reset with an unknown decision input
    $display("logic: reset test");
    repeat (2) @(posedge clk);
    #1 count_unknown();
    dec = 1'b0;

    // offsets at and beside each code boundary, with clean votes
    $display("logic: code boundaries");
    for (k = 0; k < 32; k = k + 1) begin
      boundary = -(2.0 * k - 31.0) / 2.0;
      run_trim(boundary + 0.01, -1);
      run_trim(boundary - 0.01, -1);
    end

    // out of range on both sides
    $display("logic: out of range");
    run_trim(20.0, -1);
    run_trim(-20.0, -1);

    // one wrong vote in five must not change the result
    $display("logic: majority vote");
    for (k = 0; k < 5; k = k + 1) begin
      run_trim(3.3, k);
      run_trim(-7.8, k);
    end

    // wake follows dec after ready
    $display("logic: wake");
    run_trim(0.2, -1);
    pass_dec = 1'b1;
    forced_dec = 1'b1;
    repeat (2) @(posedge clk);
    #1 check(wake, "wake follows dec high");
    forced_dec = 1'b0;
    repeat (2) @(posedge clk);
    #1 check(!wake, "wake follows dec low");

    // reset in the middle of a search
    $display("logic: reset during the search");
    pass_dec = 1'b0;
    rst_n = 1'b0;
    @(posedge clk);
    rst_n = 1'b1;
    repeat (7) @(posedge clk);
    rst_n = 1'b0;
    #1 count_unknown();
    check(code == 5'b01111 && half && !cal && !ready && !wake, "asynchronous reset");

    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish;
  end

endmodule
