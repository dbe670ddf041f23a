// ----------------------------------------------------------------------------
// lilac_loop_model.sv
// Event-driven phase-domain model of the analog loop
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module lilac_loop_model (
  input  logic [3:0] p,
  input  logic [3:0] band,
  input  logic [5:0] icp,
  input  logic [1:0] force_code,
  input  logic       detector_enable,

  output logic       clk_ref,
  output logic       clk_div,
  output logic       vctrl_low,
  output logic       vctrl_high
);

  // ---------------------------------------------------------------- loop values
  // Units are V, ns, pF, kOhm and mA, so C dv/dt in pF V/ns is a current in mA.
  localparam real R1          = 4.2;
  localparam real C1          = 150.0;
  localparam real C2          = 10.0;
  localparam real R3          = 4.0;
  localparam real C3          = 2.0;
  localparam real R_FORCE     = 0.1;
  localparam real I_LSB       = 6.25e-3;
  localparam real RESET_DELAY = 0.2;
  localparam real REF_PERIOD  = 10.0;
  localparam real V_LOW       = 0.5;
  localparam real V_MID       = 0.9;
  localparam real V_HIGH      = 1.3;
  localparam real WINDOW      = 0.4;

  // ---------------------------------------------------------------- oscillator fit
  // Frequency in GHz of each band at 0.4, 0.9 and 1.4 V, as a parabola in
  // vtune. Outside 0 to vdd the tuning voltage is held at the rail.
  real fit [16][3];
  real vdd = 1.8;
  real oscillator_slope;

  // test knobs
  real gain_scale      = 1.0;
  real frequency_scale = 1.0;
  real clamp_ghz       = 0.0;
  real pump_scale      = 1.0;
  bit  comparators_off = 1'b0;

  task automatic load_fit(input string path);
    int    file;
    int    code;
    int    fields;
    real   f_low;
    real   f_mid;
    real   f_high;
    string line;
    int    bands = 0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "vdd %f", vdd) == 1)
        continue;
      fields = $sscanf(line, "%d %f %f %f", code, f_low, f_mid, f_high);
      if (fields != 4 || code < 0 || code > 15)
        $fatal(1, "%s: unparsed line: %s", path, line);
      fit[code][0] = f_low;
      fit[code][1] = f_mid;
      fit[code][2] = f_high;
      bands++;
    end
    $fclose(file);
    if (bands != 16)
      $fatal(1, "%s: %0d bands, expected 16", path, bands);
  endtask

  function automatic real oscillator_ghz(input real v);
    real x;
    real a;
    real b;
    real c;
    real f;
    real slope;
    x = (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
    x = x - 0.9;
    a = fit[band][1];
    b = fit[band][2] - fit[band][0];
    c = (fit[band][2] + fit[band][0] - 2.0 * fit[band][1]) / 0.5;
    f = a + gain_scale * (b * x + c * x * x);
    slope = (v < 0.0 || v > vdd) ? 0.0 : gain_scale * (b + 2.0 * c * x);
    f = f * frequency_scale;
    slope = slope * frequency_scale;
    if (clamp_ghz > 0.0 && f > clamp_ghz) begin
      f     = clamp_ghz;
      slope = 0.0;
    end
    oscillator_slope = slope;
    return f;
  endfunction

  // ---------------------------------------------------------------- filter in modal form
  // C dv/dt = -G v + u over the nodes C1, vctrl (C2) and vtune (C3). The
  // symmetric C^-1/2 G C^-1/2 is diagonalised once for each force state, so
  // every interval between events is solved in closed form.
  real eigenvalue [2][3];
  real vectors    [2][3][3];
  real capacitance [3];

  task automatic diagonalise(input int forced);
    real s [3][3];
    real q [3][3];
    real g [3][3];
    real theta;
    real t;
    real cosine;
    real sine;
    real temporary;

    g = '{'{1.0 / R1, -1.0 / R1, 0.0},
          '{-1.0 / R1, 1.0 / R1 + 1.0 / R3 + (forced ? 1.0 / R_FORCE : 0.0), -1.0 / R3},
          '{0.0, -1.0 / R3, 1.0 / R3}};
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        s[i][j] = g[i][j] / $sqrt(capacitance[i] * capacitance[j]);
        q[i][j] = (i == j) ? 1.0 : 0.0;
      end

    // cyclic Jacobi rotations
    for (int sweep = 0; sweep < 30; sweep++)
      for (int i = 0; i < 2; i++)
        for (int j = i + 1; j < 3; j++)
          if (s[i][j] != 0.0) begin
            theta  = (s[j][j] - s[i][i]) / (2.0 * s[i][j]);
            t      = ((theta >= 0.0) ? 1.0 : -1.0) / (((theta >= 0.0) ? theta : -theta)
                     + $sqrt(theta * theta + 1.0));
            cosine = 1.0 / $sqrt(t * t + 1.0);
            sine   = t * cosine;
            for (int k = 0; k < 3; k++) begin
              temporary = s[k][i];
              s[k][i]   = cosine * temporary - sine * s[k][j];
              s[k][j]   = sine * temporary + cosine * s[k][j];
            end
            for (int k = 0; k < 3; k++) begin
              temporary = s[i][k];
              s[i][k]   = cosine * temporary - sine * s[j][k];
              s[j][k]   = sine * temporary + cosine * s[j][k];
            end
            for (int k = 0; k < 3; k++) begin
              temporary = q[k][i];
              q[k][i]   = cosine * temporary - sine * q[k][j];
              q[k][j]   = sine * temporary + cosine * q[k][j];
            end
          end

    for (int i = 0; i < 3; i++) begin
      eigenvalue[forced][i] = s[i][i];
      for (int k = 0; k < 3; k++)
        vectors[forced][k][i] = q[k][i];
    end
  endtask

  function automatic real phi1(input real lambda, input real h);
    if (lambda * h < 1e-9)
      return h - lambda * h * h / 2.0;
    return (1.0 - $exp(-lambda * h)) / lambda;
  endfunction

  function automatic real phi2(input real lambda, input real h);
    if (lambda * h < 1e-6)
      return h * h / 2.0 - lambda * h * h * h / 6.0;
    return (h - phi1(lambda, h)) / lambda;
  endfunction

  // ---------------------------------------------------------------- state
  real v [3];
  real now_ns;
  real cycles_left;
  real current_ma;
  real force_volts;
  int  forced;

  bit  up;
  bit  down;

  int  ratio_now;
  int  word_pipe [2];

  real next_ref;
  real v3_end;

  // Advances the filter by h with the present inputs and returns the
  // oscillator cycles in that time, linearised at the start of the interval.
  real to_modal   [2][3][3];
  real from_modal [2][3][3];
  real z0 [3];
  real bz [3];
  real v_next [3];

  task automatic prepare_transforms();
    for (int state = 0; state < 2; state++)
      for (int i = 0; i < 3; i++)
        for (int k = 0; k < 3; k++) begin
          to_modal[state][i][k]   = vectors[state][k][i] * $sqrt(capacitance[k]);
          from_modal[state][k][i] = vectors[state][k][i] / $sqrt(capacitance[k]);
        end
  endtask

  function real advance(input real h, input bit commit);
    real u1;
    real decay;
    real first;
    real second;
    real z;
    real v3_integral;
    real f0;
    int  s;

    s  = forced;
    u1 = current_ma + (forced ? force_volts / R_FORCE : 0.0);
    v_next[0]   = 0.0;
    v_next[1]   = 0.0;
    v_next[2]   = 0.0;
    v3_integral = 0.0;
    for (int i = 0; i < 3; i++) begin
      z0[i]  = to_modal[s][i][0] * v[0] + to_modal[s][i][1] * v[1] + to_modal[s][i][2] * v[2];
      bz[i]  = vectors[s][1][i] * u1 / $sqrt(capacitance[1]);
      first  = phi1(eigenvalue[s][i], h);
      second = phi2(eigenvalue[s][i], h);
      decay  = $exp(-eigenvalue[s][i] * h);
      v3_integral += from_modal[s][2][i] * (z0[i] * first + bz[i] * second);
      z = z0[i] * decay + bz[i] * first;
      v_next[0] += from_modal[s][0][i] * z;
      v_next[1] += from_modal[s][1][i] * z;
      v_next[2] += from_modal[s][2][i] * z;
    end

    v3_end = v_next[2];
    f0     = oscillator_ghz(v[2]);
    if (commit)
      for (int k = 0; k < 3; k++) v[k] = v_next[k];
    return f0 * h + oscillator_slope * (v3_integral - v[2] * h);
  endfunction

  // ---------------------------------------------------------------- inputs from the logic
  task automatic read_controls();
    forced      = (force_code != 2'b00);
    force_volts = (force_code == 2'b01) ? V_LOW : (force_code == 2'b10) ? V_MID : V_HIGH;
    if (!detector_enable) begin
      up   = 1'b0;
      down = 1'b0;
    end
    current_ma = pump_scale * I_LSB * real'(icp) * ((up ? 1.0 : 0.0) - (down ? 1.0 : 0.0));
    vctrl_low  = !comparators_off && (v[1] < WINDOW);
    vctrl_high = !comparators_off && (v[1] > vdd - WINDOW);
  endtask

  function automatic real vtune();
    return v[2];
  endfunction

  // Frequency now, for the averaging monitor
  function automatic real frequency_ghz();
    return oscillator_ghz(v[2]);
  endfunction

  // Cycles of the oscillator since time zero
  real total_cycles = 0.0;

  // Shifts the next divider edge to a given delay after the next reference
  // edge, for the closing-phase sweep.
  task automatic place_divider_edge(input real delay_ns);
    real target;
    target      = next_ref + delay_ns;
    cycles_left = (target - now_ns) * oscillator_ghz(v[2]);
  endtask

  // ---------------------------------------------------------------- event loop
  // The logic's outputs are read again 50 ps after each clock edge. The model
  // clock does not move in that wait, so the new controls act from the edge.
  localparam real SETTLE_NS = 0.05;

  real reset_at;
  real next_event;
  real gained;
  real h;
  real h_max;
  bit  divider_edge;

  // Moves the model on by h with the present inputs
  task automatic step(input real h_step);
    real moved;
    moved         = advance(h_step, 1'b1);
    total_cycles += moved;
    cycles_left  -= moved;
    now_ns       += h_step;
    if (now_ns > $realtime)
      #(now_ns - $realtime);
  endtask

  task automatic restart(input real divider_phase);
    v           = '{V_MID, V_MID, V_MID};
    up          = 1'b0;
    down        = 1'b0;
    reset_at    = -1.0;
    word_pipe   = '{14, 14};
    ratio_now   = 30;
    cycles_left = 30.0 * divider_phase;
    read_controls();
  endtask

  initial begin
    capacitance = '{C1, C2, C3};
    diagonalise(0);
    diagonalise(1);
    prepare_transforms();
    clk_ref     = 1'b0;
    clk_div     = 1'b0;
    now_ns      = 0.0;
    next_ref    = 3.0;
    forced      = 1;
    force_volts = V_MID;
    current_ma  = 0.0;
    restart(0.37);

    forever begin
      // earliest of reference edge and detector reset
      next_event = next_ref;
      if (reset_at > now_ns && reset_at < next_event)
        next_event = reset_at;

      // Newton steps on the closed form when the divider edge comes first.
      // The full check is skipped when the edge is clearly later, because
      // the frequency moves by far less than 2% within one interval.
      h_max = next_event - now_ns;
      if (h_max < 0.0)
        h_max = 0.0;
      if (cycles_left > 1.02 * oscillator_ghz(v[2]) * h_max + 0.01)
        divider_edge = 1'b0;
      else
        divider_edge = (advance(h_max, 1'b0) >= cycles_left);
      h = h_max;
      if (divider_edge) begin
        h = cycles_left / oscillator_ghz(v[2]);
        for (int iteration = 0; iteration < 4; iteration++) begin
          if (h > h_max) h = h_max;
          if (h < 0.0)   h = 0.0;
          gained = advance(h, 1'b0);
          if (gained - cycles_left < 1e-7 && cycles_left - gained < 1e-7)
            break;
          h = h - (gained - cycles_left) / oscillator_ghz(v3_end);
        end
        if (h > h_max) h = h_max;
        if (h < 0.0)   h = 0.0;
      end
      step(h);

      if (divider_edge) begin
        // P launched at edge k sets the cycle that starts at edge k + 2
        clk_div     = 1'b1;
        ratio_now   = 16 + word_pipe[0];
        cycles_left = cycles_left + real'(ratio_now);
        if (detector_enable) begin
          down = 1'b1;
          if (up) reset_at = now_ns + RESET_DELAY;
        end
        read_controls();
        #(SETTLE_NS);
        word_pipe[0] = word_pipe[1];
        word_pipe[1] = int'(p);
        read_controls();
        fork
          begin #4.0 clk_div = 1'b0; end
        join_none
      end else if (now_ns >= next_ref - 1e-6) begin
        clk_ref   = 1'b1;
        next_ref += REF_PERIOD;
        if (detector_enable) begin
          up = 1'b1;
          if (down) reset_at = now_ns + RESET_DELAY;
        end
        read_controls();
        fork
          begin #(REF_PERIOD / 2.0) clk_ref = 1'b0; end
        join_none
        #(SETTLE_NS);
        read_controls();
      end else begin
        up       = 1'b0;
        down     = 1'b0;
        reset_at = -1.0;
        read_controls();
      end
    end
  end

endmodule
