// Controller with one input and one output vector, for d_cosim

`timescale 1ns / 1ps

module controller_cosim (
    input  logic [4:0]  pins_in,
    output logic [14:0] pins_out
);

  logic       bank, rst_a_en, rst_b_en, cal, half, cal_done, toggle;
  logic [5:0] code;
  logic [1:0] range;

  controller core (
      .clk     (pins_in[4]),
      .rst_n   (pins_in[3]),
      .cmp0    (pins_in[2]),
      .sel     (pins_in[1:0]),
      .bank    (bank),
      .rst_a_en(rst_a_en),
      .rst_b_en(rst_b_en),
      .cal     (cal),
      .half    (half),
      .code    (code),
      .range   (range),
      .cal_done(cal_done),
      .toggle  (toggle)
  );

  // first listed pin is the top bit
  assign pins_out = {bank, rst_a_en, rst_b_en, cal, half, code[0], code[1], code[2],
                     code[3], code[4], code[5], range[0], range[1], cal_done,
                     toggle};

endmodule
