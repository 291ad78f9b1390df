// =============================================================================
// dac_logic.sv: input register, thermometer decoders, output register
// =============================================================================
// Latency: code on d taken at clock edge n appears on q after edge n+1.
// rst_n (active low, asynchronous) forces code 128 (8'h80) in both registers:
// MSB thermometer 8 (q[22:15] high), LSB thermometer 0.
// q[14:0] = LSB thermometer of d[3:0], q[29:15] = MSB thermometer of d[7:4].
`timescale 1ps/1ps
module dac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  output logic [29:0] q
);
  localparam logic [7:0]  RESET_CODE = 8'h80;
  // decoded reset code: MSB value 8 -> 15'h00ff, LSB value 0 -> 15'h0000
  localparam logic [29:0] RESET_Q    = {15'h00ff, 15'h0000};

  logic [7:0]  d_r;
  logic [14:0] th_l, th_m;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d_r <= RESET_CODE;
    else        d_r <= d;

  dac_therm4 u_lsb (.b(d_r[3:0]), .th(th_l));
  dac_therm4 u_msb (.b(d_r[7:4]), .th(th_m));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= RESET_Q;
    else        q <= {th_m, th_l};
endmodule
