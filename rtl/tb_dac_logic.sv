// =============================================================================
// tb_dac_logic.sv: self-checking bench of dac_logic driving the converter model
// =============================================================================
// The synthesised dac_logic on the kit's cell models, its q into dac_model through the output
// flop's clk-to-Q, 1 GHz, data changing on the falling clock edge.
// Sequence: every code, then each code of the 16 below every major carry to each of the 16
// above and back, with an asynchronous reset in the middle of the carry sequence (the codes
// it disturbs are driven again). A sequence that leaves a code or a carry pair unshown on q
// stops the bench ($fatal).
// Checks, each cycle:
//   thermometer  q against the reference decode, 10 ps after the rising edge
//   latency      q unchanged after d moved at the falling edge, and just before the next edge
//   level        the model's vout, settled, within 0.5 LSB of the code's ideal level
//   reset        q at the reset code's decode 1 ps after rst_n falls
// Prints "checks = M" and "failures = N". Plusargs: +params=FILE (dac_model's parameters).
`timescale 1ps/1ps
module tb_dac_logic;
  // ---------------------------------------------------------------------------
  // constants
  // ---------------------------------------------------------------------------
  localparam int  PERIOD_PS    = 1000;
  localparam int  HALF_PS      = PERIOD_PS / 2;
  localparam int  RESET_CODE   = 128;
  // fast Liberty clk-to-Q of the output flop, as in the ngspice wrapper
  localparam int  CLK_TO_Q_PS  = 106;
  // sample points after the rising edge: q, q after the data change, settled level
  localparam int  Q_EARLY_PS   = 10;
  localparam int  Q_LATE_PS    = 600;
  localparam int  LEVEL_PS     = 990;
  // reset asserted mid-cycle, held over two rising edges, released at a falling edge
  localparam int  RESET_AT_PS  = 300;
  localparam int  RESET_CYCLES = 2;
  // codes driven again after the reset: the two before it, then on from its own
  localparam int  REPLAY       = 2;
  // ideal converter: 15.625 uA units into 50 ohm on each side
  localparam real UNIT_A       = 15.625e-6;
  localparam real LOAD_OHM     = 50.0;
  localparam real LSB_V        = 2.0 * UNIT_A * LOAD_OHM;
  localparam real TOLERANCE_LSB = 0.5;
  localparam int  SHOWN        = 20;

  // ---------------------------------------------------------------------------
  // circuit
  // ---------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  d = 8'(RESET_CODE);
  logic [29:0] q;
  wire  [29:0] q_driver;
  real         outp, outn, vout;

  dac_logic dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));
  assign #(CLK_TO_Q_PS) q_driver = q;
  dac_model model (.clk(clk), .q(q_driver), .outp(outp), .outn(outn), .vout(vout));

  always #(HALF_PS) clk = ~clk;

  // ---------------------------------------------------------------------------
  // reference decode: q[k-1] = LSB value >= k, q[14+k] = MSB value >= k
  // ---------------------------------------------------------------------------
  function automatic logic [29:0] decode(input int code);
    logic [29:0] bits;
    for (int k = 1; k <= 15; k++) begin
      bits[k - 1]  = (code % 16) >= k;
      bits[14 + k] = (code / 16) >= k;
    end
    return bits;
  endfunction

  function automatic real level_v(input int code);
    return (code - 127.5) * LSB_V;
  endfunction

  // ---------------------------------------------------------------------------
  // code sequence
  // ---------------------------------------------------------------------------
  int codes[$];
  int reset_index;

  task automatic build_sequence;
    for (int code = 0; code < 256; code++) codes.push_back(code);
    for (int carry = 1; carry <= 15; carry++) begin
      if (carry == 8) reset_index = codes.size() + 5;
      // below, above, below, ..., below: each pair in both directions
      for (int below = 16 * carry - 16; below < 16 * carry; below++) begin
        for (int above = 16 * carry; above < 16 * carry + 16; above++) begin
          codes.push_back(below);
          codes.push_back(above);
        end
        codes.push_back(below);
      end
    end
    codes.push_back(RESET_CODE);
  endtask

  // ---------------------------------------------------------------------------
  // expected pipeline: code taken at edge n shows on q after edge n+1
  // ---------------------------------------------------------------------------
  localparam int EDGES = 9000;
  int edges = 0;
  int taken[0:EDGES];
  int last_reset = -2;

  always @(posedge clk) begin
    edges++;
    if (edges > EDGES) $fatal(1, "tb_dac_logic: more than %0d clock edges", EDGES);
    if (!rst_n) last_reset = edges;
    else        taken[edges] = d;
  end
  always @(negedge rst_n) last_reset = edges;

  // code on q during the cycle after edge `edges`
  function automatic int expected_code();
    if (last_reset >= edges - 1) return RESET_CODE;
    return taken[edges - 1];
  endfunction

  // ---------------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------------
  int checks = 0, failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0t ps: %s", $time, what);
  endtask

  task automatic check_q(input string what, input int code);
    logic [29:0] want;
    want = decode(code);
    checks++;
    if (q !== want) fail($sformatf("%s: q = %b, code %0d wants %b", what, q, code, want));
  endtask

  task automatic check_level(input int code);
    real error_lsb;
    error_lsb = (vout - level_v(code)) / LSB_V;
    checks++;
    if (!(error_lsb <= TOLERANCE_LSB && error_lsb >= -TOLERANCE_LSB))
      fail($sformatf("level: vout = %.4f mV, code %0d wants %.4f mV (%.3f LSB off)",
                     vout * 1.0e3, code, level_v(code) * 1.0e3, error_lsb));
  endtask

  // ---------------------------------------------------------------------------
  // coverage of what q showed: every code, every carry pair both ways
  // ---------------------------------------------------------------------------
  bit code_shown [0:255];
  bit pair_shown [0:255][0:255];
  int shown_before = -1;

  task automatic mark_shown(input int code);
    code_shown[code] = 1'b1;
    if (shown_before >= 0) pair_shown[shown_before][code] = 1'b1;
    shown_before = code;
  endtask

  // a sequence that misses a code or a pair is a bench fault: $fatal
  task automatic check_coverage;
    int codes_missed, pairs, pairs_missed;
    codes_missed = 0;
    pairs = 0;
    pairs_missed = 0;
    for (int code = 0; code < 256; code++) if (!code_shown[code]) codes_missed++;
    for (int carry = 1; carry <= 15; carry++) begin
      for (int below = 16 * carry - 16; below < 16 * carry; below++) begin
        for (int above = 16 * carry; above < 16 * carry + 16; above++) begin
          pairs += 2;
          if (!pair_shown[below][above]) pairs_missed++;
          if (!pair_shown[above][below]) pairs_missed++;
        end
      end
    end
    $display("carry_pairs = %0d", pairs - pairs_missed);
    if (codes_missed > 0 || pairs_missed > 0)
      $fatal(1, "tb_dac_logic: %0d codes and %0d of %0d carry pairs never shown", codes_missed, pairs_missed, pairs);
  endtask

  // the model latches, at each rising edge, what q showed in the cycle before
  int model_code = -1;
  bit checking = 0;

  always @(posedge clk) if (checking) fork
    begin
      #(Q_EARLY_PS) check_q("thermometer", expected_code());
      mark_shown(expected_code());
      #(Q_LATE_PS - Q_EARLY_PS) check_q("latency, after the data change", expected_code());
      #(LEVEL_PS - Q_LATE_PS) check_q("latency, before the next edge", expected_code());
      if (model_code >= 0) check_level(model_code);
      model_code = expected_code();
    end
  join_none

  // ---------------------------------------------------------------------------
  // stimulus: data on the falling edge
  // ---------------------------------------------------------------------------
  initial begin
    int index;
    build_sequence();
    // power-up reset, a falling rst_n before the first edge, released at a falling edge
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    checking = 1;
    index = 0;
    while (index < codes.size()) begin
      @(negedge clk);
      d = 8'(codes[index]);
      if (index == reset_index) begin
        // reset mid-cycle, data moving on while it holds
        @(posedge clk);
        #(RESET_AT_PS) rst_n = 1'b0;
        #1 check_q("reset", RESET_CODE);
        repeat (RESET_CYCLES) begin
          @(negedge clk);
          d = 8'(codes[++index]);
        end
        // released at a falling edge; the disturbed codes again
        @(negedge clk);
        rst_n = 1'b1;
        index = reset_index - REPLAY;
        reset_index = -1;
        d = 8'(codes[index]);
      end
      index++;
    end
    // the last code through the pipeline and the model
    repeat (4) @(negedge clk);
    check_coverage();
    $display("codes = %0d", codes.size());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
