// Held pedestal of the real-number model at each trim code, reference channel selected.
`timescale 1ns / 1ps

module richold_model_trim;

  localparam real SLOT = 1562.5;  // ns
  localparam int REF = 16;

  logic        clk = 1'b0;
  real         vin [0:15];
  logic [16:0] sel = 17'd1 << REF;
  logic [16:0] pre = 17'd1 << REF;
  logic [5:0]  trim = 6'd0;
  logic        ph2, comp;
  real         out;

  richold_model dut (
    .clk(clk), .vin(vin), .sel(sel), .pre(pre), .trim(trim), .swap(1'b0), .cmp_en(1'b0),
    .ph2(ph2), .comp(comp), .out(out)
  );

  initial begin
    foreach (vin[channel]) vin[channel] = dut.VREF;
    #1;
    $display("parameters p0_mv %.9g gain_error %.9g step_mv %.9g noise %0d",
             dut.p0_mv, dut.gain_error, dut.step_mv, dut.noise);

    // TRACK, SAMPLE, READ IN HOLD
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #(SLOT / 2) clk = 1'b1;
      #(SLOT / 2) clk = 1'b0;
      #(SLOT / 4);
      $display("code %0d pedestal_mv %.9f", code, (out - dut.VREF) * 1e3);
      #(SLOT / 4);
    end

    if (dut.empty_boost != 0)
      $fatal(1, "reference channel tracked without precharge %0d times", dut.empty_boost);
    $finish;
  end

endmodule
