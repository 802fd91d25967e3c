// Real-number model of the richold track-and-hold, its comparator and its phases.
`timescale 1ns / 1ps

module richold_model #(
  parameter real VREF = 0.55,     // V
  parameter real PH2_RISE = 7.5,  // ns after CLK falls
  parameter real PH2_FALL = 10.0  // ns after CLK rises
) (
  input  logic        clk,        // CLK, falls at the sampling instant
  input  real         vin [0:15], // V
  input  logic [16:0] sel,        // one-hot, bit 16 is the reference channel
  input  logic [16:0] pre,
  input  logic [5:0]  trim,
  input  logic        swap,
  input  logic        cmp_en,
  output logic        ph2,
  output logic        comp,
  output real         out         // V
);

  // PARAMETERS
  // Each can be set at run time by a plusarg of the same name, in mV or uV.
  real p0_mv = 0.2;               // pedestal at code 32 and VREF
  real gain_error = 0.0;          // g, held error per volt of vin - VREF
  real step_mv = 0.395;           // s, held step per trim code
  real comp_offset_mv = 0.0;      // comparator input offset, swap state low
  real comp_noise_uv = 190.0;     // comparator input noise per decision, rms
  real sample_noise_uv = 88.5;    // kT/C and OTA noise of the held sample, rms
  integer noise = 1;              // 0 turns both noise sources off
  integer seed = 1;

  initial begin
    void'($value$plusargs("p0_mv=%f", p0_mv));
    void'($value$plusargs("gain_error=%f", gain_error));
    void'($value$plusargs("step_mv=%f", step_mv));
    void'($value$plusargs("comp_offset_mv=%f", comp_offset_mv));
    void'($value$plusargs("comp_noise_uv=%f", comp_noise_uv));
    void'($value$plusargs("sample_noise_uv=%f", sample_noise_uv));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("seed=%d", seed));
  end

  // GAUSSIAN SOURCE
  function automatic real normal();
    normal = $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // HELD VALUE
  // out = v + p0 + g (v - VREF) + (code - 32) s + noise
  function automatic real held(input real v, input logic [5:0] code, input real noise_v);
    held = v + p0_mv * 1e-3 + gain_error * (v - VREF)
           + ($signed({1'b0, code}) - 32) * step_mv * 1e-3 + noise_v;
  endfunction

  // SAMPLING INSTANT
  // A channel whose boost capacitor was not precharged on PRE in the slot
  // before it tracks gives no valid sample, so it is counted and reported.
  real         sampled_v = VREF;
  real         sample_noise_v = 0.0;
  logic [16:0] pre_last = '0;
  logic [16:0] pre_now = '0;
  integer      empty_boost = 0;
  integer      index;

  always @(negedge clk) begin
    for (index = 0; index < 17; index++)
      if (sel[index]) begin
        sampled_v = (index == 16) ? VREF : vin[index];
        if (!pre_last[index] && !pre_now[index]) begin
          empty_boost++;
          $display("%t richold_model: channel %0d tracked without precharge", $realtime, index);
        end
      end
    sample_noise_v = noise ? normal() * sample_noise_uv * 1e-6 : 0.0;
    pre_last = pre_now;
  end

  always @(posedge clk) pre_now = pre;

  // PHASES
  initial ph2 = 1'b0;
  always @(negedge clk) ph2 <= #(PH2_RISE) 1'b1;
  always @(posedge clk) ph2 <= #(PH2_FALL) 1'b0;

  // HOLD
  // The trim plates move with PH2, so the code present during hold counts.
  // The parameters are listed because Icarus leaves what a function reads
  // out of @*, and a testbench may change them between runs.
  always @(sampled_v, trim, sample_noise_v, p0_mv, gain_error, step_mv)
    out = held(sampled_v, trim, sample_noise_v);

  // the value at time 0 waits one delta for the plusargs
  initial #0 out = held(sampled_v, trim, sample_noise_v);

  // COMPARATOR
  // Strobed as CLK rises during calibration. The swap pair reverses the
  // inputs ahead of the offset, and the latch keeps its result until the
  // next strobe.
  real difference_v;

  initial comp = 1'b0;
  always @(posedge clk)
    if (cmp_en) begin
      difference_v = swap ? VREF - out : out - VREF;
      difference_v += comp_offset_mv * 1e-3;
      if (noise)
        difference_v += normal() * comp_noise_uv * 1e-6;
      comp = difference_v > 0.0;
    end

endmodule
