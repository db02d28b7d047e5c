`timescale 1ns/1ps
// lecbiquad_cal with one input and one output vector, the port form that d_cosim takes.
module lecbiquad_cal_cosim (
  input  logic [19:0] inputs,  // clk rstn cal range ndiv[7:0] d[5:0] cmp_high cmp_low
  output logic [13:0] outputs  // code[5:0] half tone_en tone_p tone_n strobe_high strobe_low done calerr
);

  lecbiquad_cal search (
    .clk(inputs[19]), .rstn(inputs[18]), .cal(inputs[17]), .range_high(inputs[16]),
    .ndiv(inputs[15:8]), .d(inputs[7:2]), .cmp_high(inputs[1]), .cmp_low(inputs[0]),
    .code(outputs[13:8]), .half(outputs[7]), .tone_en(outputs[6]), .tone_p(outputs[5]),
    .tone_n(outputs[4]), .strobe_high(outputs[3]), .strobe_low(outputs[2]), .done(outputs[1]),
    .calerr(outputs[0]));

endmodule
