// =============================================================================
// record_tb.sv: code record through dac_logic into dac_model
// =============================================================================
`timescale 1ps/1ps
module record_tb;
  // chain timing, as the whole-chain decks
  localparam time PERIOD_PS        = 1000;
  localparam time FIRST_RISE_PS    = 5500;
  localparam time RESET_RELEASE_PS = 3000;
  localparam int  STOP_EDGES_AFTER = 4;
  localparam time GRID_PS          = 1;
  localparam int  MAX_CODES        = 1 << 20;

  logic        clk   = 1'b0;
  logic        rst_n;
  logic [7:0]  d;
  logic [29:0] q;
  real         outp, outn, vout;

  int codes [0:MAX_CODES-1];
  int count;
  int out_handle;

  dac_logic logic_core (.clk(clk), .rst_n(rst_n), .d(d), .q(q));
  dac_model model (.clk(clk), .q(q), .outp(outp), .outn(outn), .vout(vout));

  // one code a line, 0 to 255
  task automatic read_codes;
    string path, line, rest;
    int handle, fields, code, number;

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "record_tb: no +codes=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "record_tb: cannot open codes file %s", path);
    count = 0;
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      fields = $sscanf(line, "%d %s", code, rest);
      if (fields <= 0) continue;
      if (fields != 1 || code < 0 || code > 255)
        $fatal(1, "record_tb: %s line %0d: not a code: %s", path, number, line);
      if (count == MAX_CODES) $fatal(1, "record_tb: %s: more than %0d codes", path, MAX_CODES);
      codes[count++] = code;
    end
    $fclose(handle);
    if (count == 0) $fatal(1, "record_tb: %s: no codes", path);
  endtask

  initial begin
    string path;
    time stop;

    read_codes();
    if (!$value$plusargs("out=%s", path)) $fatal(1, "record_tb: no +out=FILE");
    out_handle = $fopen(path, "w");
    if (out_handle == 0) $fatal(1, "record_tb: cannot write %s", path);
    $fdisplay(out_handle, "time vout outp outn");

    d = 8'(codes[0]);
    stop = FIRST_RISE_PS + (count - 1 + STOP_EDGES_AFTER) * PERIOD_PS;
    fork
      // asserted one step in, so that the flops see its edge
      begin
        #(GRID_PS) rst_n = 1'b0;
        #(RESET_RELEASE_PS - GRID_PS) rst_n = 1'b1;
      end

      // clock held low until the first rise
      begin
        #(FIRST_RISE_PS);
        forever begin
          clk = 1'b1;
          #(PERIOD_PS / 2) clk = 1'b0;
          #(PERIOD_PS / 2);
        end
      end

      // codes[k] taken at rise k, changing on the falling edge before it
      for (int k = 1; k < count; k++) begin
        #(k == 1 ? FIRST_RISE_PS + PERIOD_PS / 2 : PERIOD_PS);
        d = 8'(codes[k]);
      end

      // outputs after every update of the time step
      begin
        for (time t = 0; t <= stop; t += GRID_PS) begin
          $fstrobe(out_handle, "%0de-12 %.9e %.9e %.9e", t, vout, outp, outn);
          #(GRID_PS);
        end
        #(GRID_PS);
        $fclose(out_handle);
        $finish;
      end
    join
  end
endmodule
