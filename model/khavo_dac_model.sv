//==============================================================================
// khavo_dac_model.sv  Real-number model of the Khavo DAC
//==============================================================================

`timescale 1ps / 1fs

module khavo_dac_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] d,
  output real        ioutp,   // volts
  output real        ioutn    // volts
);

  //----------------------------------------------------------------------------
  // Parameters, SI units, ideal defaults
  //----------------------------------------------------------------------------

  localparam int SEGMENTS = 10;

  // Cells per segment: T1..T7, B2, B1, B0
  function automatic int cells(int k);
    return k <= 7 ? 8 : 1 << (SEGMENTS - k);
  endfunction

  real vdd       = 1.8;        // load return, V
  real r_load    = 25.0;       // termination parallel with far end, ohm
  real tau_out   = 12.5e-12;   // output pole, s
  real v_ref     = 1.72125;    // output voltage the weights hold at, V
  real gout_cell = 0.0;        // unit-cell output conductance, S
  real idle_p    = 0.0;        // current into IOUTP at every code, A
  real idle_n    = 0.0;        // current into IOUTN at every code, A

  real weight     [1:SEGMENTS];   // A
  real delay_on   [1:SEGMENTS];   // s
  real delay_off  [1:SEGMENTS];   // s
  real glitch_on  [1:SEGMENTS];   // C
  real glitch_off [1:SEGMENTS];   // C

  initial
    for (int k = 1; k <= SEGMENTS; k++) begin
      weight[k]     = 100e-6 * cells(k);
      delay_on[k]   = 0.6e-9;
      delay_off[k]  = 0.6e-9;
      glitch_on[k]  = 0.0;
      glitch_off[k] = 0.0;
    end

  //----------------------------------------------------------------------------
  // Parameter file
  //----------------------------------------------------------------------------

  // Names carry their unit (weight_7_ua). Icarus cannot compare strings in
  // a case statement, hence the if chains.
  function automatic int segment_index(string name, string stem, string unit);
    string digits;
    int    first, last, index;

    first = stem.len() + 1;
    last  = name.len() - unit.len() - 2;
    if (last < first || name.substr(0, first - 1) != {stem, "_"} ||
        name.substr(last + 1, name.len() - 1) != {"_", unit})
      return 0;
    digits = name.substr(first, last);
    index  = digits.atoi();
    if ($sformatf("%0d", index) != digits || index < 1 || index > SEGMENTS)
      return 0;
    return index;
  endfunction

  function automatic void set_parameter(string name, real value, string where);
    int weight_index, on_index, off_index, glitch_on_index, glitch_off_index;

    weight_index     = segment_index(name, "weight", "ua");
    on_index         = segment_index(name, "delay_on", "ps");
    off_index        = segment_index(name, "delay_off", "ps");
    glitch_on_index  = segment_index(name, "glitch_on", "fc");
    glitch_off_index = segment_index(name, "glitch_off", "fc");

    if      (name == "vdd_v")              vdd       = value;
    else if (name == "r_load_ohm")         r_load    = value;
    else if (name == "tau_out_ps")         tau_out   = 1e-12 * value;
    else if (name == "v_ref_v")            v_ref     = value;
    else if (name == "gout_cell_ua_per_v") gout_cell = 1e-6 * value;
    else if (name == "idle_p_ua")          idle_p    = 1e-6 * value;
    else if (name == "idle_n_ua")          idle_n    = 1e-6 * value;
    else if (weight_index != 0)            weight[weight_index]         = 1e-6 * value;
    else if (on_index != 0)                delay_on[on_index]           = 1e-12 * value;
    else if (off_index != 0)               delay_off[off_index]         = 1e-12 * value;
    else if (glitch_on_index != 0)         glitch_on[glitch_on_index]   = 1e-15 * value;
    else if (glitch_off_index != 0)        glitch_off[glitch_off_index] = 1e-15 * value;
    else $fatal(1, "khavo_dac_model: %s: unknown parameter %s", where, name);
  endfunction

  task automatic read_parameters(string path);
    int    file;
    int    number;
    string line;
    string name;
    string where;
    real   value;
    string rest;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "khavo_dac_model: cannot read parameter file %s", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      where = $sformatf("%s line %0d", path, number);
      rest  = "";
      if ($sscanf(line, " %s", name) < 1 || name[0] == "#")
        continue;
      if ($sscanf(line, "%s = %f %s", name, value, rest) != 2 || rest != "")
        $fatal(1, "khavo_dac_model: %s: expected name = value: %s", where, line);
      set_parameter(name, value, where);
    end
    $fclose(file);

    if (r_load <= 0.0 || tau_out <= 0.0)
      $fatal(1, "khavo_dac_model: r_load and tau_out must be positive");
    for (int k = 1; k <= SEGMENTS; k++)
      if (delay_on[k] < 0.0 || delay_off[k] < 0.0)
        $fatal(1, "khavo_dac_model: segment %0d has a negative delay", k);
  endtask

  //----------------------------------------------------------------------------
  // Decoder and retiming
  //----------------------------------------------------------------------------

  logic [7:1] thermometer;
  logic [2:0] binary;

  khavo_decoder decoder (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .t     (thermometer),
    .b     (binary)
  );

  // Segment k steers its current into IOUTN while steer[k] is set. The
  // decoder's register updates in the NBA region of the same edge, so this
  // block reads the code captured one edge earlier, as the slave latches do.
  logic [1:SEGMENTS] target  = '0;
  logic [1:SEGMENTS] request = '0;
  logic [1:SEGMENTS] steer   = '0;

  always @(posedge clk) begin
    logic [1:SEGMENTS] bits;

    bits = {thermometer[1], thermometer[2], thermometer[3], thermometer[4],
            thermometer[5], thermometer[6], thermometer[7],
            binary[2], binary[1], binary[0]};
    for (int k = 1; k <= SEGMENTS; k++)
      if ((bits[k] === 1'b1 || bits[k] === 1'b0) && bits[k] != target[k]) begin
        target[k] = bits[k];
        if (bits[k])
          request[k] <= #(1e12 * delay_on[k]) 1'b1;
        else
          request[k] <= #(1e12 * delay_off[k]) 1'b0;
      end
  end

  always @(request)
    for (int k = 1; k <= SEGMENTS; k++)
      if (request[k] != steer[k])
        switch_segment(k, request[k]);

  //----------------------------------------------------------------------------
  // Output nodes
  //----------------------------------------------------------------------------

  // Each side is r_load to vdd in parallel with c_out = tau_out / r_load,
  // drawing the sum of its segments' currents, each with the cell output
  // conductance about v_ref. Between events the inputs are constant, so
  // every node moves exactly along its exponential.
  real v_p, v_n;
  real current_p, current_n;
  real conductance_p, conductance_n;
  real last_update = 0.0;      // ps
  real last_switch = -1e30;    // ps
  event switched;

  function automatic real settled(real current, real conductance);
    return vdd - r_load * (current + conductance * (vdd - v_ref)) / (1.0 + r_load * conductance);
  endfunction

  function automatic real relaxed(real v, real current, real conductance, real span);
    real tau, target;

    tau    = tau_out / (1.0 + r_load * conductance);
    target = settled(current, conductance);
    return target + (v - target) * $exp(-span / tau);
  endfunction

  function automatic void sum_inputs();
    current_p     = idle_p;
    current_n     = idle_n;
    conductance_p = 0.0;
    conductance_n = 0.0;
    for (int k = 1; k <= SEGMENTS; k++)
      if (steer[k]) begin
        current_n     += weight[k];
        conductance_n += gout_cell * cells(k);
      end else begin
        current_p     += weight[k];
        conductance_p += gout_cell * cells(k);
      end
  endfunction

  function automatic void advance();
    real span;

    span = 1e-12 * ($realtime - last_update);
    if (span > 0.0) begin
      v_p = relaxed(v_p, current_p, conductance_p, span);
      v_n = relaxed(v_n, current_n, conductance_n, span);
    end
    last_update = $realtime;
    ioutp = v_p;
    ioutn = v_n;
  endfunction

  //----------------------------------------------------------------------------
  // Switching events
  //----------------------------------------------------------------------------

  // A glitch charge counts in the step's own direction: half of it is drawn
  // from the side that gains the segment and half returned to the other.
  function automatic void switch_segment(int k, logic level);
    real charge, jump;

    advance();
    write_point(0.0);
    steer[k] = level;
    sum_inputs();

    charge = level ? glitch_on[k] : glitch_off[k];
    jump   = 0.5 * charge * r_load / tau_out;
    if (jump != 0.0) begin
      v_n += level ? -jump : jump;
      v_p += level ? jump : -jump;
      ioutp = v_p;
      ioutn = v_n;
      write_point(1e-15);
    end

    last_switch = $realtime;
    -> switched;
  endfunction

  //----------------------------------------------------------------------------
  // Waveform file
  //----------------------------------------------------------------------------

  // The step starts at tau / 16 and grows as the transient decays, so the
  // piecewise-linear waveform overstates a step's transient area by about
  // 0.1%. The last point, at 40 time constants, holds the settled level in
  // double precision, and a settled node needs no further points.
  localparam real FIRST_STEP = 0.0625;
  localparam real GROWTH     = 3.0;
  localparam real DENSE_SPAN = 12.0;
  localparam real FINAL_SPAN = 40.0;

  int  wave = 0;
  real last_written = -1.0;

  function automatic void write_point(real offset);
    real time_s;

    time_s = 1e-12 * $realtime + offset;
    if (wave != 0 && time_s > last_written) begin
      $fdisplay(wave, "%.15e %.15e", time_s, v_p - v_n);
      last_written = time_s;
    end
  endfunction

  always begin
    real tau_ps, elapsed, step;

    // A step below the 1 fs time precision would stall at one time.
    tau_ps  = 1e12 * tau_out;
    elapsed = $realtime - last_switch;
    if (elapsed < FINAL_SPAN * tau_ps - 0.001) begin
      step = FINAL_SPAN * tau_ps - elapsed;
      if (elapsed < DENSE_SPAN * tau_ps)
        step = $min(step, FIRST_STEP * tau_ps * $exp(elapsed / (GROWTH * tau_ps)));
      fork : pause
        #(step) disable pause;
        @(switched) disable pause;
      join
      advance();
      write_point(0.0);
    end else
      @(switched);
  end

  //----------------------------------------------------------------------------
  // Start
  //----------------------------------------------------------------------------

  // The file is read after a zero delay, so that the defaults above are in
  // place whatever the order of the initial blocks.
  initial begin
    string path;

    #0;
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    if ($value$plusargs("wave=%s", path)) begin
      wave = $fopen(path, "w");
      if (wave == 0)
        $fatal(1, "khavo_dac_model: cannot write waveform file %s", path);
    end

    sum_inputs();
    v_p = settled(current_p, conductance_p);
    v_n = settled(current_n, conductance_n);
    ioutp = v_p;
    ioutn = v_n;
    last_update = $realtime;
    write_point(0.0);
  end

  final
    if (wave != 0) begin
      advance();
      write_point(0.0);
      $fclose(wave);
    end

endmodule
