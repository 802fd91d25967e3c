// Vector shell of richold_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim on Icarus hangs once an output port is wider than 32 bits, so
// the outputs are split over two ports; bits go MSB first in the netlist
module richold_ctrl_cosim (
  input  wire [8:0]  din,     // ph2 rst_n cal_en mode ch[3:0] comp
  output wire [23:0] dsel,    // sel[16:0] trim[5:0] cal_done
  output wire [22:0] dpre     // pre[16:0] swap cmp_en chan[3:0]
);

  richold_ctrl ctrl (
    .ph2      (din[8]),
    .rst_n    (din[7]),
    .cal_en   (din[6]),
    .mode     (din[5]),
    .ch       (din[4:1]),
    .comp     (din[0]),
    .sel      (dsel[23:7]),
    .trim     (dsel[6:1]),
    .cal_done (dsel[0]),
    .pre      (dpre[22:6]),
    .swap     (dpre[5]),
    .cmp_en   (dpre[4]),
    .chan     (dpre[3:0])
  );

endmodule
