// Long records of richold_ctrl and the real-number model for linearity, spectrum and calibration spread.
`timescale 1ns / 1ps

module richold_records_tb;

  localparam real SLOT = 1562.5;                 // ns
  localparam real VREF = 0.55;
  localparam real PI = 3.14159265358979323846;

  // DEVICE AND MODEL
  localparam logic RESET_START = 1'b0;
  `include "richold_harness.svh"

  always begin
    #(SLOT / 2.0) clk = 1'b1;
    #(SLOT / 2.0) clk = 1'b0;
  end

  // SETTINGS
  string  record = "", file_name = "";
  integer runs = 10000, levels = 501, points = 1024, cycles = 24, channel = 3;
  integer offset_seed = 1;
  real    offset_sigma_mv = 0.0;
  integer file;

  // SEQUENCES
  task automatic at_track;
    @(posedge clk);
    #(SLOT / 4.0);
  endtask

  task automatic reset_and_calibrate(output integer clocks);
    @(negedge clk);
    #(SLOT / 4.0) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(SLOT / 4.0) rst_n = 1'b1;
    clocks = 0;
    while (cal_done !== 1'b1) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) clocks++;
      if (clocks > 64) $fatal(1, "richold_records_tb: CAL_DONE still low after 64 clocks");
    end
  endtask

  // LINEARITY
  // Every channel is held at each level in turn over one scan frame, taken
  // from the next sampling instant on.
  task automatic linearity;
    integer clocks;
    real level;
    mode = 1'b0;
    for (int index = 0; index < 16; index++) vin[index] = VREF;
    reset_and_calibrate(clocks);
    $fdisplay(file, "level_v,channel,code,out_v");
    for (int step = 0; step < levels; step++) begin
      level = 0.3 + 0.5 * step / (levels - 1);
      at_track();
      for (int index = 0; index < 16; index++) vin[index] = level;
      repeat (16) begin
        @(posedge clk);
        $fdisplay(file, "%.9f,%0d,%0d,%.12f", level, chan, trim, out);
      end
    end
  endtask

  // SPECTRUM
  // The tone is written at each CLK rise with its value at the sampling
  // instant, the CLK fall half a slot later.
  real tone_start;
  bit  tone_on = 1'b0;

  always @(posedge clk)
    if (tone_on)
      vin[channel] = VREF + 0.25 * $sin(2.0 * PI * cycles / points / (SLOT * 1e-9)
                                        * ($realtime + SLOT / 2.0 - tone_start) * 1e-9);

  task automatic spectrum;
    integer clocks;
    mode = 1'b1;
    ch = 4'(channel);
    for (int index = 0; index < 16; index++) vin[index] = VREF;
    reset_and_calibrate(clocks);
    repeat (4) @(posedge clk);
    tone_start = $realtime + SLOT;
    tone_on = 1'b1;
    repeat (4) @(posedge clk);
    $fdisplay(file, "sample,channel,code,out_v");
    for (int sample = 0; sample < points; sample++) begin
      @(posedge clk);
      if (chan !== 4'(channel) || cal_done !== 1'b1)
        $fatal(1, "richold_records_tb: sample %0d from channel %0d with CAL_DONE %b", sample, chan, cal_done);
      $fdisplay(file, "%0d,%0d,%0d,%.12f", sample, chan, trim, out);
    end
    tone_on = 1'b0;
  endtask

  // CALIBRATION SPREAD
  // Each run draws the comparator offset of a new part and calibrates it
  // with comparator and sample noise.
  task automatic calibration;
    integer clocks;
    real offset_mv;
    mode = 1'b0;
    for (int index = 0; index < 16; index++) vin[index] = VREF;
    $fdisplay(file, "run,offset_mv,code,clocks");
    for (int run = 0; run < runs; run++) begin
      offset_mv = offset_sigma_mv * $dist_normal(offset_seed, 0, 1_000_000) / 1.0e6;
      model.comp_offset_mv = offset_mv;
      reset_and_calibrate(clocks);
      $fdisplay(file, "%0d,%.9f,%0d,%0d", run, offset_mv, trim, clocks);
    end
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record) || !$value$plusargs("file=%s", file_name))
      $fatal(1, "richold_records_tb: give +record=linearity|spectrum|calibration and +file=PATH");
    void'($value$plusargs("runs=%d", runs));
    void'($value$plusargs("levels=%d", levels));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("offset_seed=%d", offset_seed));
    void'($value$plusargs("offset_sigma_mv=%f", offset_sigma_mv));
    file = $fopen(file_name, "w");
    if (file == 0) $fatal(1, "richold_records_tb: cannot write %s", file_name);

    // Icarus 13 compares a string case item with the wrong width.
    if (record == "linearity")
      linearity();
    else if (record == "spectrum")
      spectrum();
    else if (record == "calibration")
      calibration();
    else
      $fatal(1, "richold_records_tb: unknown record %s", record);

    $fclose(file);
    if (model.empty_boost != 0)
      $fatal(1, "richold_records_tb: %0d slots tracked without precharge", model.empty_boost);
    $finish;
  end

endmodule
