// =============================================================================
// tb_reset.sv: reset test of a dac_logic netlist on the kit's cell models
// =============================================================================
// Flops start unknown. With the clock running and d unknown, rst_n falls mid-cycle and holds
// for four rising edges; it is released at a falling edge, and d then carries known codes.
// Every output is sampled twice a cycle, while reset holds and for eight cycles after it: an
// output counts as unknown when it is ever X or Z, or not at the level that the reset code
// (while reset holds and up to the second edge after release) or the data then sets.
// Prints "unknown_before_reset = N" (all 30 expected: flops start unknown) and
// "unknown_outputs = N".
`timescale 1ps/1ps
module tb_reset;
  localparam int PERIOD_PS    = 1000;
  localparam int HALF_PS      = PERIOD_PS / 2;
  localparam int RESET_CODE   = 128;
  localparam int RESET_CYCLES = 4;
  localparam int AFTER_CYCLES = 8;
  // sample points after the rising edge: after the flops, after the data change
  localparam int EARLY_PS     = 100;
  localparam int LATE_PS      = 700;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  d = 8'bx;
  logic [29:0] q;

  dac_logic dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));

  always #(HALF_PS) clk = ~clk;

  // q[k-1] = LSB value >= k, q[14+k] = MSB value >= k
  function automatic logic [29:0] decode(input int code);
    logic [29:0] bits;
    for (int k = 1; k <= 15; k++) begin
      bits[k - 1]  = (code % 16) >= k;
      bits[14 + k] = (code / 16) >= k;
    end
    return bits;
  endfunction

  // known codes after release, one a cycle
  function automatic int data_code(input int cycle);
    return (37 + 89 * cycle) % 256;
  endfunction

  logic [29:0] failed = '0;

  task automatic sample(input int code);
    logic [29:0] want;
    want = decode(code);
    for (int k = 0; k < 30; k++)
      if (q[k] !== want[k]) begin
        if (!failed[k]) $display("unknown at %0t ps: q[%0d] = %b, code %0d wants %b", $time, k, q[k], code, want[k]);
        failed[k] = 1'b1;
      end
  endtask

  initial begin
    int unknown_before;
    // clock running, d unknown, no reset: flops stay unknown
    repeat (3) @(posedge clk);
    #(EARLY_PS);
    unknown_before = 0;
    for (int k = 0; k < 30; k++) if ($isunknown(q[k])) unknown_before++;
    $display("unknown_before_reset = %0d", unknown_before);

    // reset mid-cycle, d still unknown
    @(posedge clk);
    #(HALF_PS / 2) rst_n = 1'b0;
    #1 sample(RESET_CODE);
    repeat (RESET_CYCLES) begin
      @(posedge clk);
      #(EARLY_PS) sample(RESET_CODE);
      #(LATE_PS - EARLY_PS) sample(RESET_CODE);
    end

    // release at a falling edge with known data; data change on each falling edge
    @(negedge clk);
    rst_n = 1'b1;
    d = 8'(data_code(0));
    // edge 1 after release moves the reset code on; edge 2 shows data_code(0)
    for (int cycle = 1; cycle <= AFTER_CYCLES; cycle++) begin
      @(posedge clk);
      #(EARLY_PS) sample(cycle == 1 ? RESET_CODE : data_code(cycle - 2));
      @(negedge clk);
      d = 8'(data_code(cycle));
      #(LATE_PS - HALF_PS) sample(cycle == 1 ? RESET_CODE : data_code(cycle - 2));
    end

    $display("unknown_outputs = %0d", $countones(failed));
    $finish;
  end
endmodule
