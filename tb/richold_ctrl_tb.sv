// Self-checking testbench of richold_ctrl around the real-number model.
`timescale 1ns / 1ps

module richold_ctrl_tb;

  localparam real SLOT = 1562.5;                 // ns
  localparam real VREF = 0.55;
  localparam logic [16:0] REF_BIT = 17'd1 << 16;
  localparam integer BUDGET = 32;                // clocks from reset release to CAL_DONE
  localparam real TOLERANCE = 1e-9;              // V, the model runs without noise

  // DEVICE AND MODEL
  localparam logic RESET_START = 1'bx;
  `include "richold_harness.svh"

  // CLOCK
  // CLK stays low until the power-up reset has been checked without it.
  logic clock_on = 1'b0;

  always begin
    wait (clock_on);
    #(SLOT / 2.0) clk = 1'b1;
    #(SLOT / 2.0) clk = 1'b0;
  end

  // Long enough for every case below, so a hang ends with an error.
  initial begin
    #(4.0e7);
    $fatal(1, "richold_ctrl_tb: still running at 40 ms of simulated time");
  end

  // ANALOG SIDE
  real p0_mv = 0.0, offset_mv = 0.0, step_mv = 0.395, gain_error = 5e-4;

  task automatic set_model(input real p0, input real offset, input real step);
    p0_mv = p0;
    offset_mv = offset;
    step_mv = step;
    model.noise = 0;
    model.p0_mv = p0;
    model.comp_offset_mv = offset;
    model.step_mv = step;
    model.gain_error = gain_error;
  endtask

  function automatic real held_v(input real v, input logic [5:0] code);
    held_v = v + p0_mv * 1e-3 + gain_error * (v - VREF) + (real'(code) - 32.0) * step_mv * 1e-3;
  endfunction

  // EXPECTED CODE
  // Each search ends on the largest code whose held output does not pass the
  // comparator's threshold, or on 0 when every code passes. The sums are
  // formed in volts in the model's order, so that a case that lands exactly
  // on a threshold rounds the same way.
  function automatic integer search_code(input real p0, input real offset, input real step, input bit swapped);
    real held, difference;
    bit  passes;
    search_code = 0;
    for (int code = 0; code < 64; code++) begin
      held = VREF + p0 * 1e-3 + gain_error * (VREF - VREF) + (real'(code) - 32.0) * step * 1e-3;
      difference = swapped ? VREF - held : held - VREF;
      difference += offset * 1e-3;
      passes = swapped ? !(difference > 0.0) : difference > 0.0;
      if (!passes) search_code = code;
    end
  endfunction

  function automatic integer expected_code(input real p0, input real offset, input real step);
    integer first, second;
    first = search_code(p0, offset, step, 1'b0);
    second = search_code(p0, offset, step, 1'b1);
    expected_code = (first + second + 1) / 2;
  endfunction

  // CASES AND MISSES
  string  case_name = "power-up reset";
  integer case_misses = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer boost_before = 0;
  string  missed [$];

  task automatic fail(input string what);
    case_misses++;
    $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
  endtask

  task automatic end_case;
    if (model.empty_boost != boost_before)
      fail($sformatf("%0d slots tracked without precharge", model.empty_boost - boost_before));
    if (case_misses != 0) begin
      failures++;
      missed.push_back(case_name);
    end
    case_misses = 0;
    boost_before = model.empty_boost;
  endtask

  task automatic begin_case(input string name);
    end_case();
    case_name = name;
  endtask

  // UNKNOWN OUTPUTS
  // Checked from the first assertion of RST_N to the end, at every PH2 and
  // CLK edge and right after each assertion. Icarus 13 gives 1 for
  // $isunknown of any concatenation, so the reduction XOR is used.
  bit reset_seen = 1'b0;

  function automatic bit unknown(input logic [52:0] bits);
    unknown = (^bits) === 1'bx;
  endfunction

  task automatic check_known(input string where);
    if (reset_seen && unknown({sel, pre, trim, swap, cmp_en, chan, cal_done, ph2, comp})) begin
      unknown_outputs++;
      $display("UNKNOWN %s at %0.1f ns (%s): ph2=%b comp=%b sel=%b pre=%b trim=%b swap=%b cmp_en=%b chan=%b cal_done=%b",
               case_name, $realtime, where, ph2, comp, sel, pre, trim, swap, cmp_en, chan, cal_done);
    end
  endtask

  always @(negedge clk) if (clock_on) check_known("CLK fall");

  // EDGE CHECKS
  logic [16:0] sel_before, pre_before;
  logic [5:0]  trim_before;
  logic        done_before;

  always @(posedge ph2) begin
    sel_before = sel;
    pre_before = pre;
    trim_before = trim;
    done_before = cal_done;
    #1;
    check_known("PH2 rise");
    if (reset_seen && !unknown({sel, pre, trim, cal_done, chan})) begin
      if ($countones(sel) > 1 || $countones(pre) > 1)
        fail($sformatf("SEL %b or PRE %b not one-hot", sel, pre));
      if ((sel & ~sel_before & ~pre_before) != 17'd0)
        fail($sformatf("SEL %b loaded without a slot on PRE (PRE was %b)", sel, pre_before));
      if (done_before && cal_done && trim != trim_before)
        fail($sformatf("code moved from %0d to %0d with CAL_DONE high", trim_before, trim));
      if (done_before && !cal_done)
        fail("CAL_DONE fell without a reset");
      if (cal_done && (cmp_en || swap))
        fail("comparator enabled or swapped with CAL_DONE high");
      if (cmp_en && sel != 17'd0 && sel != REF_BIT)
        fail($sformatf("SEL %b off the reference channel during the search", sel));
      if (!cal_done && chan != 4'd0)
        fail($sformatf("CHAN %0d with CAL_DONE low", chan));
    end
  end

  // SAMPLES
  // The SAR's view: every sample taken at a CLK rise with CAL_DONE high must
  // be the held value of the channel that CHAN names.
  integer samples [$];
  real    expected_v;

  always @(posedge clk) begin
    check_known("CLK rise");
    if (cal_done === 1'b1 && chan !== 4'bx) begin
      expected_v = held_v(vin[chan], trim);
      if (out > expected_v + TOLERANCE || out < expected_v - TOLERANCE)
        fail($sformatf("OUT %0.6f V is not channel %0d's %0.6f V", out, chan, expected_v));
      samples.push_back(chan);
    end
  end

  // SEQUENCES
  task automatic at_track;
    @(posedge clk);
    #(SLOT / 4.0);
  endtask

  task automatic slots(input integer count);
    repeat (count) @(posedge clk);
    #(SLOT / 4.0);
  endtask

  // RST_N falls in hold, every output must be at its reset value at once,
  // and it rises in track as in the whole-circuit benches.
  task automatic assert_reset;
    @(negedge clk);
    #(SLOT / 4.0);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check_known("reset asserted");
    if (sel !== 17'd0 || pre !== 17'd0 || trim !== 6'd32 || swap !== 1'b0 || cmp_en !== 1'b0
        || chan !== 4'd0 || cal_done !== 1'b0)
      fail("outputs not at their reset values while RST_N is low");
  endtask

  task automatic release_reset;
    at_track();
    rst_n = 1'b1;
    samples.delete();
  endtask

  task automatic reset_run(input logic enable);
    assert_reset();
    cal_en = enable;
    slots(2);
    release_reset();
  endtask

  // CLK rises from the release of RST_N to the rise of CAL_DONE
  task automatic wait_done(output integer clocks);
    clocks = 0;
    while (cal_done !== 1'b1 && clocks <= 2 * BUDGET) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) clocks++;
    end
    if (cal_done !== 1'b1)
      fail($sformatf("CAL_DONE still low %0d clocks after reset release", clocks));
    else if (clocks > BUDGET)
      fail($sformatf("CAL_DONE after %0d clocks, over %0d", clocks, BUDGET));
  endtask

  task automatic check_code(input integer expected);
    if (trim !== expected)
      fail($sformatf("code %0d, equations give %0d", trim, expected));
  endtask

  // the first samples after CAL_DONE, against the channels they must come from
  task automatic check_first(input integer count, input integer first, input integer step);
    integer expected;
    while (samples.size() < count && cal_done === 1'b1) @(posedge clk);
    #1;
    for (int index = 0; index < count && index < samples.size(); index++) begin
      expected = (first + index * step) % 16;
      if (samples[index] != expected) begin
        fail($sformatf("sample %0d after CAL_DONE from channel %0d, not %0d", index, samples[index], expected));
        break;
      end
    end
  endtask

  task automatic calibrate(input string name, input real p0, input real offset, input real step);
    integer clocks;
    begin_case(name);
    set_model(p0, offset, step);
    reset_run(1'b1);
    wait_done(clocks);
    check_code(expected_code(p0, offset, step));
    check_first(1, 0, 1);
  endtask

  // a reset in the middle of a run, then a whole calibration at new parameters
  task automatic recalibrate(input real p0, input real offset, input integer idle);
    integer clocks;
    set_model(p0, offset, 0.395);
    assert_reset();
    slots(idle);
    release_reset();
    wait_done(clocks);
    check_code(expected_code(p0, offset, 0.395));
    check_first(20, 0, 1);
  endtask

  // waits for the PH2 edge of a search step, counted from the first trial
  task automatic search_edge(input integer step);
    wait (sel === REF_BIT);
    repeat (step + 1) @(posedge ph2);
    if (cmp_en !== 1'b1) fail("not in the search");
  endtask

  // RUN
  integer clocks, grid_cases, boundary_cases, odd_sums, low_ends, high_ends, first, second;
  real    p0, offset, step;

  initial begin
    for (int index = 0; index < 16; index++)
      vin[index] = 0.3 + 0.5 * index / 15.0;
    set_model(0.2, 0.0, 0.395);

    // POWER-UP RESET
    // RST_N is asserted with CLK stopped, so only the asynchronous path can
    // clear the power-up unknowns.
    #5 rst_n = 1'b0;
    reset_seen = 1'b1;
    #10 check_known("reset, no clock");
    if (sel !== 17'd0 || pre !== 17'd0 || trim !== 6'd32 || cal_done !== 1'b0)
      fail("outputs not at their reset values before the first clock");
    clock_on = 1'b1;
    slots(3);
    release_reset();
    wait_done(clocks);
    $display("power-up: CAL_DONE after %0d clocks, code %0d", clocks, trim);
    check_code(expected_code(0.2, 0.0, 0.395));
    check_first(20, 0, 1);

    // CALIBRATION OVER PEDESTAL AND OFFSET
    grid_cases = 0;
    odd_sums = 0;
    low_ends = 0;
    high_ends = 0;
    for (int p_index = 0; p_index <= 16; p_index++)
      for (int o_index = -4; o_index <= 4; o_index++) begin
        p0 = -12.0 + 1.5 * p_index;
        offset = 1.5 * o_index;
        calibrate($sformatf("calibration p0 %0.2f mV, offset %0.2f mV", p0, offset), p0, offset, 0.395);
        first = search_code(p0, offset, 0.395, 1'b0);
        second = search_code(p0, offset, 0.395, 1'b1);
        if ((first + second) % 2) odd_sums++;
        if (first == 0 || second == 0) low_ends++;
        if (first == 63 || second == 63) high_ends++;
        grid_cases++;
      end

    // range ends at the step limits and at the tt step
    for (int end_index = 0; end_index < 2; end_index++)
      for (int s_index = 0; s_index < 3; s_index++) begin
        p0 = end_index ? 12.0 : -12.0;
        step = s_index == 0 ? 0.388 : s_index == 1 ? 0.3949 : 0.400;
        calibrate($sformatf("range end p0 %0.2f mV, step %0.4f mV", p0, step), p0, 0.0, step);
        calibrate($sformatf("range end p0 %0.2f mV, step %0.4f mV, offset -6 mV", p0, step), p0, -6.0, step);
        calibrate($sformatf("range end p0 %0.2f mV, step %0.4f mV, offset +6 mV", p0, step), p0, 6.0, step);
      end

    // CODE BOUNDARIES
    // Either side of each threshold crossing, by a thousandth of a step.
    boundary_cases = 0;
    for (int k = -30; k <= 30; k++)
      for (int side = -1; side <= 1; side += 2) begin
        p0 = k * 0.395 + side * 0.395e-3;
        calibrate($sformatf("boundary p0 %0.4f mV", p0), p0, 0.0, 0.395);
        boundary_cases++;
      end
    for (int o_index = 0; o_index < 2; o_index++)
      for (int k = -25; k <= 25; k += 5)
        for (int search = 0; search < 2; search++)
          for (int side = -1; side <= 1; side += 2) begin
            offset = o_index ? 2.7 : -2.7;
            p0 = k * 0.395 + (search ? offset : -offset) + side * 0.395e-3;
            calibrate($sformatf("boundary p0 %0.4f mV, offset %0.2f mV", p0, offset), p0, offset, 0.395);
            boundary_cases++;
          end

    begin_case("calibration coverage");
    $display("calibration: %0d grid cases (%0d with an odd sum, %0d reaching code 0, %0d reaching code 63), %0d boundary cases",
             grid_cases, odd_sums, low_ends, high_ends, boundary_cases);
    if (odd_sums == 0 || low_ends == 0 || high_ends == 0)
      fail("the grid misses rounding or a range end");

    // SCAN ORDER
    calibrate("scan order", -4.1, 1.3, 0.395);
    check_first(40, 0, 1);

    // SINGLE CHANNEL AND CHANGES OF CH
    begin_case("single-channel mode on channel 3");
    at_track();
    mode = 1'b1;
    ch = 4'd3;
    slots(2);
    samples.delete();
    check_first(6, 3, 0);

    // R10 in the design review: CH from 3 to 9 must put 9 on PRE first.
    begin_case("change of CH from 3 to 9");
    at_track();
    ch = 4'd9;
    slots(1);
    if (sel !== 17'd1 << 3 || pre !== 17'd1 << 9)
      fail($sformatf("SEL %b PRE %b one slot after the change", sel, pre));
    slots(1);
    if (sel !== 17'd1 << 9)
      fail($sformatf("SEL %b two slots after the change", sel));
    samples.delete();
    check_first(6, 9, 0);

    begin_case("change of CH every slot");
    for (int index = 0; index < 8; index++) begin
      at_track();
      ch = 4'(index * 5 + 1);
    end
    slots(2);
    samples.delete();
    check_first(4, (7 * 5 + 1) % 16, 0);

    // the scan goes on from the channel after the one held
    begin_case("back to scan mode");
    at_track();
    mode = 1'b0;
    slots(1);
    samples.delete();
    check_first(20, (7 * 5 + 1) % 16, 1);

    // CAL_EN LOW
    begin_case("CAL_EN low");
    set_model(5.3, -2.0, 0.395);
    reset_run(1'b0);
    fork
      wait_done(clocks);
      repeat (2 * BUDGET) begin
        @(posedge ph2);
        #1;
        if (trim !== 6'd32 || cmp_en !== 1'b0 || swap !== 1'b0)
          fail($sformatf("code %0d, CMP_EN %b, SWAP %b with CAL_EN low", trim, cmp_en, swap));
      end
    join
    $display("CAL_EN low: CAL_DONE after %0d clocks, code %0d", clocks, trim);
    check_first(20, 0, 1);

    // CAL_EN CHANGED AFTER CAL_DONE
    // R11 in the design review: no effect until the next reset.
    calibrate("CAL_EN falls after CAL_DONE", 7.7, 0.0, 0.395);
    at_track();
    cal_en = 1'b0;
    slots(24);
    check_code(expected_code(7.7, 0.0, 0.395));
    check_first(24, 0, 1);

    begin_case("CAL_EN low at the next reset");
    assert_reset();
    slots(2);
    release_reset();
    wait_done(clocks);
    check_code(32);

    begin_case("CAL_EN rises after CAL_DONE");
    at_track();
    cal_en = 1'b1;
    slots(24);
    check_code(32);
    check_first(24, 0, 1);

    begin_case("CAL_EN high at the next reset");
    assert_reset();
    slots(2);
    release_reset();
    wait_done(clocks);
    check_code(expected_code(7.7, 0.0, 0.395));

    // CAL_EN AT RESET RELEASE
    // It is taken at the PH2 edge that releases the synchroniser, the second
    // after RST_N rises, so a change right after that edge has no effect.
    begin_case("CAL_EN falls one edge after release");
    set_model(-3.3, 0.7, 0.395);
    assert_reset();
    cal_en = 1'b1;
    slots(2);
    release_reset();
    repeat (2) @(posedge ph2);
    #1 cal_en = 1'b0;
    wait_done(clocks);
    check_code(expected_code(-3.3, 0.7, 0.395));
    if (trim === 6'd32) fail("calibration did not run");

    begin_case("CAL_EN rises one edge after release");
    assert_reset();
    cal_en = 1'b0;
    slots(2);
    release_reset();
    repeat (2) @(posedge ph2);
    #1 cal_en = 1'b1;
    wait_done(clocks);
    check_code(32);
    slots(24);
    check_code(32);

    begin_case("CAL_EN rises between the synchroniser edges");
    assert_reset();
    cal_en = 1'b0;
    slots(2);
    release_reset();
    @(posedge ph2);
    #1 cal_en = 1'b1;
    wait_done(clocks);
    check_code(expected_code(-3.3, 0.7, 0.395));

    // RESET IN MID-CALIBRATION
    begin_case("reset in the first search");
    set_model(9.1, -1.1, 0.395);
    assert_reset();
    cal_en = 1'b1;
    slots(2);
    release_reset();
    search_edge(3);
    recalibrate(-6.4, 2.2, 2);

    begin_case("reset in the swapped search");
    set_model(3.9, 4.0, 0.395);
    assert_reset();
    slots(2);
    release_reset();
    wait (swap === 1'b1);
    repeat (2) @(posedge ph2);
    recalibrate(-0.6, -3.5, 2);

    // RESET IN MID-SCAN
    calibrate("reset in mid-scan", 1.7, 0.4, 0.395);
    check_first(9, 0, 1);
    recalibrate(-8.8, 0.9, 3);

    // MODE AND CH DURING THE SEARCH
    begin_case("MODE to 1 and CH to 5 during the search");
    set_model(2.9, -0.8, 0.395);
    mode = 1'b0;
    reset_run(1'b1);
    search_edge(4);
    at_track();
    mode = 1'b1;
    ch = 4'd5;
    wait_done(clocks);
    check_code(expected_code(2.9, -0.8, 0.395));
    check_first(8, 5, 0);

    begin_case("CH from 2 to 12 during the swapped search");
    set_model(-10.2, 5.1, 0.395);
    mode = 1'b1;
    ch = 4'd2;
    reset_run(1'b1);
    wait (swap === 1'b1);
    at_track();
    ch = 4'd12;
    wait_done(clocks);
    check_code(expected_code(-10.2, 5.1, 0.395));
    check_first(8, 12, 0);

    begin_case("MODE back to 0 during the search");
    set_model(0.35, 0.0, 0.395);
    mode = 1'b1;
    ch = 4'd7;
    reset_run(1'b1);
    search_edge(2);
    at_track();
    mode = 1'b0;
    wait_done(clocks);
    check_code(expected_code(0.35, 0.0, 0.395));
    check_first(20, 0, 1);

    // on the last clock: the final search edge takes the new channel
    begin_case("MODE to 1 and CH to 11 on the last clock");
    set_model(-1.9, 1.9, 0.395);
    mode = 1'b0;
    ch = 4'd0;
    reset_run(1'b1);
    wait (swap === 1'b1);
    repeat (5) @(posedge ph2);
    at_track();
    mode = 1'b1;
    ch = 4'd11;
    @(posedge ph2);
    #1;
    if (cmp_en !== 1'b0) fail("the change did not land on the last clock of the search");
    wait_done(clocks);
    check_code(expected_code(-1.9, 1.9, 0.395));
    check_first(8, 11, 0);

    begin_case("MODE back to 0 on the last clock");
    set_model(6.6, -5.7, 0.395);
    mode = 1'b1;
    ch = 4'd14;
    reset_run(1'b1);
    wait (swap === 1'b1);
    repeat (5) @(posedge ph2);
    at_track();
    mode = 1'b0;
    @(posedge ph2);
    #1;
    if (cmp_en !== 1'b0) fail("the change did not land on the last clock of the search");
    wait_done(clocks);
    check_code(expected_code(6.6, -5.7, 0.395));
    check_first(20, 0, 1);

    // one clock later the old target is already on PRE and is sampled first
    begin_case("CH to 6 just after the last clock");
    set_model(-7.2, -0.3, 0.395);
    mode = 1'b0;
    reset_run(1'b1);
    wait (swap === 1'b1);
    repeat (6) @(posedge ph2);
    #1;
    if (cmp_en !== 1'b0) fail("the search had not ended");
    at_track();
    mode = 1'b1;
    ch = 4'd6;
    wait_done(clocks);
    check_code(expected_code(-7.2, -0.3, 0.395));
    check_first(1, 0, 0);
    samples.delete();
    check_first(8, 6, 0);
    mode = 1'b0;

    end_case();
    foreach (missed[index])
      $display("missed: %s", missed[index]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
