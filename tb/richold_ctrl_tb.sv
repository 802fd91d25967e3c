// Self-checking testbench of richold_ctrl around a behavioural track-and-hold.
`timescale 1ns / 1ps

module richold_ctrl_tb;

  localparam real SLOT = 1562.5;
  localparam real STEP_MV = 0.394;

  logic        ph2 = 1'b0, rst_n = 1'b0, cal_en = 1'b1, mode = 1'b0, comp = 1'b0;
  logic [3:0]  ch = 4'd0;
  logic [16:0] sel, pre;
  logic [5:0]  trim;
  logic        swap, cmp_en, cal_done;
  logic [3:0]  chan;

  richold_ctrl dut (.*);

  integer failures = 0;
  integer unknown_outputs = 0;

  // HELD OUTPUT AND COMPARATOR
  real pedestal_mv = 0.0;   // OUT - VREF at code 32
  real offset_mv = 0.0;     // comparator offset, referred to its positive input

  function automatic real held_mv(input logic [5:0] code);
    held_mv = pedestal_mv + (real'(code) - 32.0) * STEP_MV;
  endfunction

  // the comparator decides at the CLK rise that ends each hold
  always @(posedge ph2) begin
    #(SLOT / 2.0);
    if (cmp_en)
      comp <= swap ? (-held_mv(trim) + offset_mv > 0.0) : (held_mv(trim) + offset_mv > 0.0);
  end

  always #(SLOT / 2.0) ph2 = ~ph2;

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  task automatic check_known;
    if ((^{sel, pre, trim, swap, cmp_en, chan, cal_done}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: sel=%b pre=%b trim=%b swap=%b cmp_en=%b chan=%b cal_done=%b", $time, sel, pre, trim, swap, cmp_en, chan, cal_done);
    end
  endtask

  // SEL only from PRE, both at most one-hot
  logic [16:0] sel_before, pre_before;
  always @(posedge ph2) begin
    sel_before = sel;
    pre_before = pre;
    #1;
    check_known();
    if ($countones(sel) > 1 || $countones(pre) > 1) fail("SEL or PRE not one-hot");
    if (sel != sel_before && sel != 17'd0 && sel != pre_before) fail("SEL loaded from elsewhere than PRE");
  end

  task automatic reset_run(input logic enable);
    rst_n = 1'b0;
    cal_en = enable;
    repeat (3) @(posedge ph2);
    #100 check_known();
    @(negedge ph2) rst_n = 1'b1;
  endtask

  // clocks from reset release to CAL_DONE
  task automatic wait_done(output integer clocks);
    clocks = 0;
    while (!cal_done && clocks < 64) begin
      @(posedge ph2);
      clocks++;
      #2;
    end
  endtask

  task automatic calibrate(input real ped, input real off);
    integer clocks;
    real residual;
    pedestal_mv = ped;
    offset_mv = off;
    reset_run(1'b1);
    wait_done(clocks);
    residual = held_mv(trim);
    $display("calibration pedestal %0.2f mV offset %0.2f mV: code %0d, residual %0.3f mV, %0d clocks",
             ped, off, trim, residual, clocks);
    if (clocks > 32) fail("calibration longer than 32 clocks");
    if (residual > STEP_MV || residual < -STEP_MV) fail("trimmed pedestal beyond one step");
    if (chan != 4'd0) fail("first valid sample is not channel 0");
  endtask

  integer clocks, i;
  logic [5:0] kept;

  initial begin
    // CALIBRATION, BOTH PEDESTAL SIGNS
    calibrate(3.0, 0.0);
    if (trim >= 6'd32) fail("positive pedestal did not lower the code");
    calibrate(-3.0, 0.0);
    if (trim <= 6'd32) fail("negative pedestal did not raise the code");
    calibrate(5.0, 2.0);
    calibrate(5.0, -2.0);
    calibrate(-7.3, 3.1);
    calibrate(0.1, -4.4);

    // SCAN ORDER AFTER CALIBRATION
    for (i = 1; i < 20; i++) begin
      @(posedge ph2); #2;
      if (chan != i % 16) fail("scan order broken");
    end

    // CAL_EN LOW AFTER CAL_DONE KEEPS THE CODE
    kept = trim;
    cal_en = 1'b0;
    repeat (4) @(posedge ph2);
    #2 if (trim != kept || !cal_done) fail("code moved when CAL_EN fell");

    // SINGLE CHANNEL, CHANGE OF CH
    mode = 1'b1; ch = 4'd3;
    repeat (4) @(posedge ph2);
    #2 if (chan != 4'd3 || sel != 17'd1 << 3) fail("single-channel mode not on channel 3");
    @(negedge ph2) ch = 4'd9;
    @(posedge ph2); #2;
    if (pre != 17'd1 << 9 || sel != 17'd1 << 3) fail("channel 9 not on PRE for one slot first");
    @(posedge ph2); #2;
    if (sel != 17'd1 << 9) fail("channel 9 not selected after its PRE slot");
    if (chan != 4'd3) fail("held channel label wrong during the change");
    @(posedge ph2); #2;
    if (chan != 4'd9) fail("channel 9 not held");
    mode = 1'b0;

    // NO CALIBRATION
    reset_run(1'b0);
    wait_done(clocks);
    $display("no calibration: code %0d, %0d clocks", trim, clocks);
    if (trim != 6'd32) fail("neutral code not 32");
    if (chan != 4'd0) fail("first valid sample is not channel 0");
    if (clocks > 32) fail("start-up longer than 32 clocks");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
