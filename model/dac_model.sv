// =============================================================================
// dac_model.sv: real-number model of the converter's analog core
// =============================================================================
`timescale 1ps/1ps
module dac_model (
  input  logic        clk,
  input  logic [29:0] q,
  output real         outp,
  output real         outn,
  output real         vout
);
  // ---------------------------------------------------------------------------
  // constants
  // ---------------------------------------------------------------------------
  localparam int  STEP_PS    = 1;
  localparam real STEP_S     = STEP_PS * 1.0e-12;
  localparam int  SWITCHES   = 30;
  localparam int  UNITS      = 15;
  localparam int  PARAMETERS = 3 + 4 * UNITS + 16 + 6;
  localparam int  FULL_SCALE = 255;
  localparam int  QUEUE      = 16;
  localparam real MID_SCALE  = 127.5;
  localparam real PI         = 3.14159265358979;

  // ---------------------------------------------------------------------------
  // parameters, by name
  // ---------------------------------------------------------------------------
  string parameter_name  [0:PARAMETERS-1];
  real   parameter_value [0:PARAMETERS-1];
  bit    parameter_seen  [0:PARAMETERS-1];

  real avdd, r_load, v_ref;
  real delay_up, delay_slope_up, delay_level_up, tau_up;
  real delay_down, delay_slope_down, delay_level_down, tau_down;
  real kick_up, kick_slope_up, kick_time_up, kick_width_up;
  real kick_down, kick_slope_down, kick_time_down, kick_width_down;
  real glitch_up [0:2];
  real glitch_down [0:2];

  // switch k (q index): current at v_ref and output conductance
  real current [0:SWITCHES-1];
  real conductance [0:SWITCHES-1];

  bit ready = 0;

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (parameter_name[index] == name) return index;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return parameter_value[parameter_index(name)];
  endfunction

  task automatic name_parameters;
    int index;
    index = 0;
    foreach (parameter_name[k]) parameter_seen[k] = 0;
    parameter_name[index++] = "avdd_v";
    parameter_name[index++] = "r_load_ohm";
    parameter_name[index++] = "v_ref_v";
    for (int k = 1; k <= UNITS; k++) parameter_name[index++] = $sformatf("i_lsb_%0d", k);
    for (int k = 1; k <= UNITS; k++) parameter_name[index++] = $sformatf("i_seg_%0d", k);
    for (int k = 1; k <= UNITS; k++) parameter_name[index++] = $sformatf("g_lsb_%0d", k);
    for (int k = 1; k <= UNITS; k++) parameter_name[index++] = $sformatf("g_seg_%0d", k);
    parameter_name[index++] = "delay_up_s";
    parameter_name[index++] = "delay_slope_up_s";
    parameter_name[index++] = "delay_level_up_s";
    parameter_name[index++] = "tau_up_s";
    parameter_name[index++] = "kick_up_s";
    parameter_name[index++] = "kick_slope_up_s";
    parameter_name[index++] = "kick_time_up_s";
    parameter_name[index++] = "kick_width_up_s";
    parameter_name[index++] = "delay_down_s";
    parameter_name[index++] = "delay_slope_down_s";
    parameter_name[index++] = "delay_level_down_s";
    parameter_name[index++] = "tau_down_s";
    parameter_name[index++] = "kick_down_s";
    parameter_name[index++] = "kick_slope_down_s";
    parameter_name[index++] = "kick_time_down_s";
    parameter_name[index++] = "kick_width_down_s";
    parameter_name[index++] = "glitch_up_1_vs";
    parameter_name[index++] = "glitch_up_8_vs";
    parameter_name[index++] = "glitch_up_15_vs";
    parameter_name[index++] = "glitch_down_1_vs";
    parameter_name[index++] = "glitch_down_8_vs";
    parameter_name[index++] = "glitch_down_15_vs";
    if (index != PARAMETERS) $fatal(1, "dac_model: %0d parameter names for %0d slots", index, PARAMETERS);
  endtask

  // ---------------------------------------------------------------------------
  // delay against the step's size and level
  // ---------------------------------------------------------------------------
  // size: the weight of the switches that toggle, 16 a segment and 1 an LSB unit; level:
  // the mean of the two codes less mid-scale
  function automatic real step_delay(input bit up, input int size, input real level);
    return up ? delay_up + delay_slope_up * size + delay_level_up * level
              : delay_down + delay_slope_down * size + delay_level_down * level;
  endfunction

  // linear, so the one-code steps at either end and a full-scale step bound it; an event due
  // within the latching step would land one step late
  task automatic check_delay(input string path, input int size, input real level);
    if (!(step_delay(1, size, level) >= STEP_S))
      $fatal(1, "dac_model: %s: delay_up_s below the %0d ps step (%0d-code step at %0.1f)",
             path, STEP_PS, size, level + MID_SCALE);
    if (!(step_delay(0, size, level) >= STEP_S))
      $fatal(1, "dac_model: %s: delay_down_s below the %0d ps step (%0d-code step at %0.1f)",
             path, STEP_PS, size, level + MID_SCALE);
  endtask

  // a pulse must start after the latching step, as a transition must
  task automatic check_pulse(input string path, input string way, input real centre, input real width);
    if (!(width >= STEP_S))
      $fatal(1, "dac_model: %s: kick_width_%s_s below the %0d ps step", path, way, STEP_PS);
    if (!(centre - width / 2.0 >= STEP_S))
      $fatal(1, "dac_model: %s: the %s pulse starts within the %0d ps step after the edge", path, way, STEP_PS);
  endtask

  // Files written before the level slope and the pulse's shape still read as they did: a
  // missing delay_level is 0, and a direction with kick 0 may leave out its pulse's slope,
  // time and width.
  task automatic excuse_later_terms(input string way);
    int level, kick, shape [0:2];
    level    = parameter_index({"delay_level_", way, "_s"});
    kick     = parameter_index({"kick_", way, "_s"});
    shape[0] = parameter_index({"kick_slope_", way, "_s"});
    shape[1] = parameter_index({"kick_time_", way, "_s"});
    shape[2] = parameter_index({"kick_width_", way, "_s"});
    if (!parameter_seen[level]) begin
      parameter_seen[level]  = 1;
      parameter_value[level] = 0.0;
    end
    if (!parameter_seen[kick] || parameter_value[kick] != 0.0) return;
    foreach (shape[k]) if (parameter_seen[shape[k]]) return;
    foreach (shape[k]) begin
      parameter_seen[shape[k]]  = 1;
      parameter_value[shape[k]] = 0.0;
    end
  endtask

  // "name value" a line, '#' starts a comment
  task automatic read_parameters;
    string path, line, name, rest;
    real value;
    int handle, fields, index, number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "dac_model: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "dac_model: cannot open params file %s", path);
    name_parameters();
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          if (k == 0) line = "";
          else line = line.substr(0, k - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0) continue;
      if (fields != 2 || value != value)
        $fatal(1, "dac_model: %s line %0d: unreadable value for %s", path, number, name);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "dac_model: %s line %0d: unknown parameter %s", path, number, name);
      if (parameter_seen[index]) $fatal(1, "dac_model: %s line %0d: repeated parameter %s", path, number, name);
      parameter_seen[index] = 1;
      parameter_value[index] = value;
    end
    $fclose(handle);
    excuse_later_terms("up");
    excuse_later_terms("down");
    foreach (parameter_name[k])
      if (!parameter_seen[k]) $fatal(1, "dac_model: %s: missing parameter %s", path, parameter_name[k]);

    avdd             = value_of("avdd_v");
    r_load           = value_of("r_load_ohm");
    v_ref            = value_of("v_ref_v");
    delay_up         = value_of("delay_up_s");
    delay_slope_up   = value_of("delay_slope_up_s");
    delay_level_up   = value_of("delay_level_up_s");
    tau_up           = value_of("tau_up_s");
    delay_down       = value_of("delay_down_s");
    delay_slope_down = value_of("delay_slope_down_s");
    delay_level_down = value_of("delay_level_down_s");
    tau_down         = value_of("tau_down_s");
    kick_up          = value_of("kick_up_s");
    kick_slope_up    = value_of("kick_slope_up_s");
    kick_time_up     = value_of("kick_time_up_s");
    kick_width_up    = value_of("kick_width_up_s");
    kick_down        = value_of("kick_down_s");
    kick_slope_down  = value_of("kick_slope_down_s");
    kick_time_down   = value_of("kick_time_down_s");
    kick_width_down  = value_of("kick_width_down_s");
    glitch_up[0]     = value_of("glitch_up_1_vs");
    glitch_up[1]     = value_of("glitch_up_8_vs");
    glitch_up[2]     = value_of("glitch_up_15_vs");
    glitch_down[0]   = value_of("glitch_down_1_vs");
    glitch_down[1]   = value_of("glitch_down_8_vs");
    glitch_down[2]   = value_of("glitch_down_15_vs");
    for (int k = 1; k <= UNITS; k++) begin
      current[k - 1]             = value_of($sformatf("i_lsb_%0d", k));
      current[UNITS + k - 1]     = value_of($sformatf("i_seg_%0d", k));
      conductance[k - 1]         = value_of($sformatf("g_lsb_%0d", k));
      conductance[UNITS + k - 1] = value_of($sformatf("g_seg_%0d", k));
    end

    if (!(r_load > 0.0)) $fatal(1, "dac_model: %s: r_load_ohm must be positive", path);
    if (!(tau_up > 0.0)) $fatal(1, "dac_model: %s: tau_up_s must be positive", path);
    if (!(tau_down > 0.0)) $fatal(1, "dac_model: %s: tau_down_s must be positive", path);
    check_delay(path, 1, 0.5 - MID_SCALE);
    check_delay(path, 1, FULL_SCALE - 0.5 - MID_SCALE);
    check_delay(path, FULL_SCALE, 0.0);
    if (kick_up != 0.0 || kick_slope_up != 0.0) check_pulse(path, "up", kick_time_up, kick_width_up);
    if (kick_down != 0.0 || kick_slope_down != 0.0) check_pulse(path, "down", kick_time_down, kick_width_down);
  endtask

  // ---------------------------------------------------------------------------
  // static level of one node
  // ---------------------------------------------------------------------------
  // V = avdd - R sum(i_k + g_k (V - v_ref)) over the switches steered to the node
  function automatic real node_level(input logic [29:0] steered);
    real offset, slope;
    offset = 0.0;
    slope  = 0.0;
    for (int k = 0; k < SWITCHES; k++)
      if (steered[k]) begin
        offset += current[k] - conductance[k] * v_ref;
        slope  += conductance[k];
      end
    return (avdd - r_load * offset) / (1.0 + r_load * slope);
  endfunction

  function automatic real settled_vout(input logic [29:0] steered);
    return node_level(~steered) - node_level(steered);
  endfunction

  function automatic int code_of(input logic [29:0] switches);
    return $countones(switches[14:0]) + 16 * $countones(switches[29:15]);
  endfunction

  // ---------------------------------------------------------------------------
  // rollover glitch area on vout
  // ---------------------------------------------------------------------------
  // linear in the carry c between c = 1, 8 and 15
  function automatic real carry_area(input real area_1, input real area_8, input real area_15, input int carry);
    if (carry <= 1) return area_1;
    if (carry <= 8) return area_1 + (area_8 - area_1) * (carry - 1) / 7.0;
    if (carry <= 15) return area_8 + (area_15 - area_8) * (carry - 8) / 7.0;
    return area_15;
  endfunction

  function automatic real glitch_area(input int old_code, input int new_code);
    if (new_code == old_code + 1 && new_code % 16 == 0)
      return carry_area(glitch_up[0], glitch_up[1], glitch_up[2], new_code / 16);
    if (new_code == old_code - 1 && old_code % 16 == 0)
      return carry_area(glitch_down[0], glitch_down[1], glitch_down[2], old_code / 16);
    return 0.0;
  endfunction

  // ---------------------------------------------------------------------------
  // wrong-way pulse
  // ---------------------------------------------------------------------------
  // area per volt of step, in s: kick + kick_slope u for a step of toggled weight u
  function automatic real pulse_area(input bit up, input int size);
    return up ? kick_up + kick_slope_up * size : kick_down + kick_slope_down * size;
  endfunction

  // raised cosine over [start, start + width] of unit area, sampled n steps after start
  function automatic real pulse_shape(input int n, input int width);
    if (n >= width) return 0.0;
    return (1.0 - $cos(2.0 * PI * n / width)) / (width * STEP_S);
  endfunction

  // ---------------------------------------------------------------------------
  // pending transitions and pulses, in time order
  // ---------------------------------------------------------------------------
  time event_time     [0:QUEUE-1];
  real event_target_p [0:QUEUE-1];
  real event_target_n [0:QUEUE-1];
  real event_alpha    [0:QUEUE-1];
  real event_glitch   [0:QUEUE-1];
  int  head       = 0;
  int  pending    = 0;
  time last_event = 0;

  time pulse_start  [0:QUEUE-1];
  int  pulse_width  [0:QUEUE-1];
  real pulse_height [0:QUEUE-1];
  int  pulse_head    = 0;
  int  pulse_pending = 0;

  // ---------------------------------------------------------------------------
  // driver latch
  // ---------------------------------------------------------------------------
  logic [29:0] latched = '0;

  always @(posedge clk) if (ready && q !== latched) begin
    int  old_code, new_code, size, slot;
    bit  up;
    real delay, tau, rate, rise, centre, width;
    time due;

    if ($isunknown(q)) $fatal(1, "dac_model: unknown switch state %b at %0t", q, $time);
    old_code = code_of(latched);
    new_code = code_of(q);
    size     = code_of(q ^ latched);
    rise     = settled_vout(q) - settled_vout(latched);
    latched  = q;

    // up set unless the code fell
    up    = new_code >= old_code;
    delay = step_delay(up, size, (old_code + new_code) / 2.0 - MID_SCALE);
    tau   = up ? tau_up : tau_down;
    rate  = 1.0 - $exp(-STEP_S / tau);

    // a later transition never overtakes an earlier one
    due = $time + $rtoi(delay * 1.0e12 + 0.5);
    if (due < last_event) due = last_event;
    last_event = due;

    if (pending == QUEUE) $fatal(1, "dac_model: more than %0d transitions pending", QUEUE);
    slot = (head + pending) % QUEUE;
    event_time[slot]     = due;
    event_target_p[slot] = node_level(q);
    event_target_n[slot] = node_level(~q);
    event_alpha[slot]    = rate;
    // decaying by (1 - rate) a step: its sampled area, height x STEP_S / rate, is the glitch's
    event_glitch[slot]   = glitch_area(old_code, new_code) * rate / STEP_S;
    pending++;

    // the switches' overlap charge throws vout against its step during the gate edges,
    // ahead of the current's own transition
    if (pulse_area(up, size) != 0.0) begin
      centre = up ? kick_time_up : kick_time_down;
      width  = up ? kick_width_up : kick_width_down;
      if (pulse_pending == QUEUE) $fatal(1, "dac_model: more than %0d pulses pending", QUEUE);
      slot = (pulse_head + pulse_pending) % QUEUE;
      pulse_start[slot]  = $time + STEP_PS * $rtoi((centre - width / 2.0) / STEP_S + 0.5);
      pulse_width[slot]  = $rtoi(width / STEP_S + 0.5);
      pulse_height[slot] = -pulse_area(up, size) * rise;
      pulse_pending++;
    end
  end

  // ---------------------------------------------------------------------------
  // settling, exact first order on a fixed step
  // ---------------------------------------------------------------------------
  real level_p, level_n, target_p, target_n, alpha;
  real glitch_p, glitch_n, pulse;

  initial begin
    read_parameters();
    target_p = node_level('0);
    target_n = node_level('1);
    level_p  = target_p;
    level_n  = target_n;
    glitch_p = 0.0;
    glitch_n = 0.0;
    alpha    = 1.0 - $exp(-STEP_S / tau_up);
    ready    = 1;

    forever begin
      while (pending > 0 && event_time[head] <= $time) begin
        target_p = event_target_p[head];
        target_n = event_target_n[head];
        alpha    = event_alpha[head];
        // half the area on each node, vout = outn - outp
        glitch_p -= event_glitch[head] / 2.0;
        glitch_n += event_glitch[head] / 2.0;
        head = (head + 1) % QUEUE;
        pending--;
      end

      // pulses
      while (pulse_pending > 0 && $time >= pulse_start[pulse_head] + STEP_PS * pulse_width[pulse_head]) begin
        pulse_head = (pulse_head + 1) % QUEUE;
        pulse_pending--;
      end
      pulse = 0.0;
      for (int k = 0; k < pulse_pending; k++) begin
        int slot;
        slot = (pulse_head + k) % QUEUE;
        if ($time >= pulse_start[slot])
          pulse += pulse_height[slot] * pulse_shape(int'(($time - pulse_start[slot]) / STEP_PS), pulse_width[slot]);
      end

      outp = level_p + glitch_p - pulse / 2.0;
      outn = level_n + glitch_n + pulse / 2.0;
      vout = outn - outp;

      #STEP_PS;
      level_p  += (target_p - level_p) * alpha;
      level_n  += (target_n - level_n) * alpha;
      glitch_p -= glitch_p * alpha;
      glitch_n -= glitch_n * alpha;
    end
  end
endmodule
