`timescale 1ns/1ps

// The library built by vlnggen does not keep the port order of the module,
// so the controller is seen through one input and one output vector. Its
// glue code shifts an int, so a port wider than 32 bits aliases its upper
// bits onto the lower ones. Each vector is therefore split in two, and the
// halves are listed high part first, which keeps the flat node order of
// i[32:0] and o[59:0] (highest bit first) in the d_cosim instance.
module sar_ctrl_cosim (
    input  logic [0:0]  i_high,
    input  logic [31:0] i_low,
    output logic [27:0] o_high,
    output logic [31:0] o_low
);

  logic [32:0] i;
  logic [59:0] o;

  assign i = {i_high, i_low};
  assign {o_high, o_low} = o;

  sar_ctrl controller (
      .valid(i[0]),
      .comp(i[1]),
      .clk(i[2]),
      .reset(i[3]),
      .start(i[4]),
      .cal_enable(i[5]),
      .recal(i[6]),
      .tm(i[7]),
      .tm_sel(i[9:8]),
      .tm_inj(i[13:10]),
      .cal_load(i[14]),
      .cal_load_done(i[17:15]),
      .cal_load_code(i[32:18]),
      .sample(o[0]),
      .busy(o[1]),
      .cal_cycle(o[2]),
      .dac_p(o[12:3]),
      .dac_n(o[22:13]),
      .sub_p(o[34:23]),
      .sub_n(o[46:35]),
      .code(o[56:47]),
      .eoc(o[57]),
      .done_cal(o[58]),
      .equalize(o[59]),
      .cal_code0(),
      .cal_code1(),
      .cal_code2(),
      .cal_count()
  );

endmodule
