// Logic and model of the richold testbenches, with the signals between them.
// The including module sets VREF and RESET_START, the value of RST_N at time 0.
  logic        clk = 1'b0, rst_n = RESET_START, cal_en = 1'b1, mode = 1'b0;
  logic [3:0]  ch = 4'd0;
  logic        ph2, comp;
  logic [16:0] sel, pre;
  logic [5:0]  trim;
  logic        swap, cmp_en, cal_done;
  logic [3:0]  chan;
  real         vin [0:15];
  real         out;

  richold_ctrl dut (
    .ph2, .rst_n, .cal_en, .mode, .ch, .comp,
    .sel, .pre, .trim, .swap, .cmp_en, .chan, .cal_done
  );

  richold_model #(.VREF(VREF)) model (
    .clk, .vin, .sel, .pre, .trim, .swap, .cmp_en, .ph2, .comp, .out
  );
