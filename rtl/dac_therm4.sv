// =============================================================================
// dac_therm4.sv: 4-bit binary to 15-bit thermometer decoder
// =============================================================================
// Bit i of th is 1 when the value is greater than i, so value k sets th[k-1:0].
`timescale 1ps/1ps
module dac_therm4 (
  input  logic [3:0]  b,
  output logic [14:0] th
);
  always_comb begin
    for (int i = 0; i < 15; i++)
      th[i] = (b > 4'(i));
  end
endmodule
