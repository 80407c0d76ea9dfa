// Co-simulation top of mb_sar for ngspice d_cosim: one input vector and one output vector, because
// vlnggen reorders separate ports.

`timescale 1ns / 1ps

module mb_sar_cosim (
    input  logic [3:0]  sar_in,   // {wake, cmp, clk, range}
    output logic [12:0] sar_out   // {cmp_en, done, code[7:0], range_q, lna_join, lna_on}
);

  mb_sar sar (
      .clk     (sar_in[1]),
      .wake    (sar_in[3]),
      .cmp     (sar_in[2]),
      .range   (sar_in[0]),
      .code    (sar_out[10:3]),
      .done    (sar_out[11]),
      .cmp_en  (sar_out[12]),
      .range_q (sar_out[2]),
      .lna_join(sar_out[1]),
      .lna_on  (sar_out[0])
  );

endmodule
