// Baseband low-pass filter model

`timescale 1ps / 1fs

// Differential half circuit: every voltage is half the differential one, every admittance per side.
module bblpf_model (
  input logic clock,
  input logic [5:0] code,
  input real vin_diff,
  output real vout_diff
);
  localparam real pi = 3.14159265358979323846;

  // network, with its capacitances at the reference code and their change with the code
  real rs, rin, rf, cf, cx, co;
  real code_ref, cf_slope, cf_curve, cx_slope, cx_curve, co_slope, co_curve;
  logic [5:0] code_applied;

  // OTA two-port
  real gm0, gm_pole_hz, gin, cin, gout, cout, gfb, cfb;

  // tables against the differential output, on a uniform grid: the OTA's secant gain over its
  // value at 0, and the feedback charge that the OTA adds beyond cfb
  localparam int swing_points = 33;
  localparam real swing_first = -0.4, swing_step = 0.025;
  localparam int secant = 0, charge = 1;
  real tables[2][swing_points];

  // offset and noise
  real vos, vn;

  // time step
  real step;
  longint unsigned seed;

  // node totals
  real g_source, g_feedback, c_feedback, g_x, c_x, g_o, c_o;

  // trapezoidal coefficients
  real rate, pole_hold, pole_now, pole_next, noise_sigma;

  // state at the present time point
  real v_x = 0.0, v_o = 0.0, v_in = 0.0, v_error = 0.0, i_gm = 0.0, swing = 1.0, q_fb = 0.0;

  // state at the new time point
  real v_x_new, v_o_new, v_in_new, v_error_new, i_gm_known, swing_new, q_fb_new;
  real rhs_x, rhs_o, drive_x, drive_o, m_xx, m_xo, m_ox, m_oo, determinant;

  longint unsigned noise_state;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "bblpf_model: missing +%s", name);
    return value;
  endfunction

  // xorshift64
  function automatic longint unsigned next_random();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return noise_state;
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real u1, u2;
    u1 = (real'(next_random() >> 11) + 0.5) * 2.0 ** -53;
    u2 = real'(next_random() >> 11) * 2.0 ** -53;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * pi * u2);
  endfunction

  // splitmix64
  function automatic longint unsigned scramble(input longint unsigned value);
    longint unsigned z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real optional(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      value = 0.0;
    return value;
  endfunction

  // capacitance at a code, quadratic about the reference code
  function automatic real at_code(input real value, input real slope, input real curve, input logic [5:0] setting);
    real offset;
    offset = real'(setting) - code_ref;
    return value + slope * offset + curve * offset * offset;
  endfunction

  // sum the admittances on X and O at a code
  task automatic set_network(input logic [5:0] setting);
    g_source = 1.0 / (rs + rin);
    g_feedback = 1.0 / rf + gfb;
    c_feedback = at_code(cf, cf_slope, cf_curve, setting) + cfb;
    g_x = g_source + gin + g_feedback;
    c_x = at_code(cx, cx_slope, cx_curve, setting) + cin + c_feedback;
    g_o = gout + g_feedback;
    c_o = at_code(co, co_slope, co_curve, setting) + cout + c_feedback;
    code_applied = setting;
  endtask

  // Catmull-Rom spline through a table at a half-circuit output
  // A straight line past each end gives the end spans their outer neighbours. Beyond the grid the
  // charge holds its end value, and the secant falls in inverse proportion to the output, so the
  // output grows only as the square root of the input there, as a saturating OTA's would stop.
  // With the secant's end value held instead, an OTA fault that made the loop unstable ran the
  // model away.
  function automatic real spline(input int kind, input real v_out_half);
    real position, fraction, lower, left, right, upper, grid_end;
    int k;
    position = (2.0 * v_out_half - swing_first) / swing_step;
    if (position <= 0.0 || position >= swing_points - 1) begin
      k = (position <= 0.0) ? 0 : swing_points - 1;
      grid_end = swing_first + k * swing_step;
      return (kind == secant) ? tables[kind][k] * grid_end / (2.0 * v_out_half) : tables[kind][k];
    end
    k = $rtoi($floor(position));
    fraction = position - k;
    left = tables[kind][k];
    right = tables[kind][k + 1];
    lower = (k > 0) ? tables[kind][k - 1] : 2.0 * left - right;
    upper = (k < swing_points - 2) ? tables[kind][k + 2] : 2.0 * right - left;
    return left + 0.5 * fraction * (right - lower
                  + fraction * (2.0 * lower - 5.0 * left + 4.0 * right - upper
                  + fraction * (3.0 * (left - right) + upper - lower)));
  endfunction

  initial begin
    // read parameters
    rs = required("rs");
    rin = required("rin");
    rf = required("rf");
    cf = required("cf");
    cx = required("cx");
    co = required("co");
    gm0 = required("gm0");
    gin = required("gin");
    cin = required("cin");
    gout = required("gout");
    cout = required("cout");
    gfb = required("gfb");
    cfb = required("cfb");
    for (int k = 0; k < swing_points; k++) begin
      tables[secant][k] = required($sformatf("swing_%02d", k));
      tables[charge][k] = required($sformatf("charge_%02d", k));
    end
    vos = required("vos");
    vn = required("vn");
    step = required("step");
    code_ref = optional("code_ref");
    cf_slope = optional("cf_slope");
    cf_curve = optional("cf_curve");
    cx_slope = optional("cx_slope");
    cx_curve = optional("cx_curve");
    co_slope = optional("co_slope");
    co_curve = optional("co_curve");
    if (!$value$plusargs("gm_pole_hz=%f", gm_pole_hz))
      gm_pole_hz = 0.0;
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "bblpf_model: missing +seed");
    if (step <= 0.0 || rs + rin <= 0.0 || rf <= 0.0 || gm_pole_hz < 0.0 || vn < 0.0)
      $fatal(1, "bblpf_model: step, rs + rin and rf must be positive, gm_pole_hz and vn not negative");
    for (int k = 0; k < swing_points; k++)
      if (tables[secant][k] <= 0.0)
        $fatal(1, "bblpf_model: swing_%02d must be positive", k);

    // discretize the transconductance pole
    rate = 2.0 / step;
    if (gm_pole_hz > 0.0) begin
      pole_hold = (1.0 - pi * gm_pole_hz * step) / (1.0 + pi * gm_pole_hz * step);
      pole_now = pi * gm_pole_hz * step / (1.0 + pi * gm_pole_hz * step);
      pole_next = pole_now;
    end else begin
      pole_hold = 0.0;
      pole_now = 0.0;
      pole_next = 1.0;
    end

    // seed the noise
    noise_sigma = vn * $sqrt(1.0 / (2.0 * step));
    noise_state = scramble(seed);
    if (noise_state == 0)
      noise_state = 64'h9E3779B97F4A7C15;
    v_error = vos / 2.0;
    vout_diff = 0.0;
  end

  // node equations, integrated by the trapezoidal rule
  //   X: c_x dv_x/dt - c_feedback dv_o/dt - dq_fb/dt = g_source v_in - g_x v_x + g_feedback v_o
  //   O: c_o dv_o/dt - c_feedback dv_x/dt + dq_fb/dt = g_feedback v_x - g_o v_o - swing i_gm
  //   i_gm + di_gm/dt / (2 pi gm_pole_hz) = gm0 (v_x + v_error)
  //   swing and q_fb: the secant and charge tables at the differential output 2 v_o
  always @(posedge clock) begin
    // Take a new code at this step. The node voltages carry over, which the bank's switches do
    // not exactly do, because a branch that closes shares its charge.
    if ($isunknown(code))
      $fatal(1, "bblpf_model: the code is unknown at %t", $realtime);
    if (code !== code_applied)
      set_network(code);

    // take the source and the OTA input error at the new point
    v_in_new = vin_diff / 2.0;
    v_error_new = (vos + noise_sigma * gaussian()) / 2.0;

    // collect the present point's terms
    rhs_x = (rate * c_x - g_x) * v_x - (rate * c_feedback - g_feedback) * v_o + g_source * (v_in + v_in_new);
    rhs_o = (rate * c_o - g_o) * v_o - (rate * c_feedback - g_feedback) * v_x - swing * i_gm;
    i_gm_known = pole_hold * i_gm + gm0 * (pole_now * (v_x + v_error) + pole_next * v_error_new);

    // solve X and O, refreshing the swing factor and the feedback charge at the new output
    // Three passes are plenty: the slopes of both terms are far below rate * c_o.
    v_o_new = v_o;
    repeat (3) begin
      swing_new = spline(secant, v_o_new);
      q_fb_new = spline(charge, v_o_new);
      m_xx = rate * c_x + g_x;
      m_xo = -(rate * c_feedback + g_feedback);
      m_ox = -(rate * c_feedback + g_feedback) + swing_new * gm0 * pole_next;
      m_oo = rate * c_o + g_o;
      determinant = m_xx * m_oo - m_xo * m_ox;
      drive_x = rhs_x + rate * (q_fb_new - q_fb);
      drive_o = rhs_o - rate * (q_fb_new - q_fb) - swing_new * i_gm_known;
      v_x_new = (drive_x * m_oo - m_xo * drive_o) / determinant;
      v_o_new = (m_xx * drive_o - m_ox * drive_x) / determinant;
    end

    // advance
    i_gm = i_gm_known + gm0 * pole_next * v_x_new;
    swing = swing_new;
    q_fb = q_fb_new;
    v_x = v_x_new;
    v_o = v_o_new;
    v_in = v_in_new;
    v_error = v_error_new;
    vout_diff = 2.0 * v_o;
  end
endmodule

// Drives the model with a sine and writes time, vin_diff and vout_diff over whole periods.
module bblpf_bench;
  localparam real pi = 3.14159265358979323846;

  real step, freq, amplitude, settle, vin_dc, half_step_ps, time_now;
  int cycles, steps_per_period, settle_steps, last_step, count, file;
  string out_path;

  logic clock = 1'b0;
  logic [5:0] code;
  real vin_diff = 0.0;
  real vout_diff;
  int code_value;

  bblpf_model model (.clock(clock), .code(code), .vin_diff(vin_diff), .vout_diff(vout_diff));

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "bblpf_bench: missing +%s", name);
    return value;
  endfunction

  initial begin
    // read the stimulus
    step = required("step");
    freq = required("freq");
    amplitude = required("amplitude");
    settle = required("settle");
    if (!$value$plusargs("vin_dc=%f", vin_dc))
      vin_dc = 0.0;
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "bblpf_bench: missing +cycles");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "bblpf_bench: missing +out");
    if (!$value$plusargs("code=%d", code_value) && !$value$plusargs("code_ref=%d", code_value))
      code_value = 0;
    if (code_value < 0 || code_value > 63)
      $fatal(1, "bblpf_bench: code %0d is outside 0 to 63", code_value);
    code = code_value[5:0];

    // check that the step divides the period
    steps_per_period = $rtoi(1.0 / (freq * step) + 0.5);
    if (steps_per_period < 1 || $abs(steps_per_period * step * freq - 1.0) > 1e-9)
      $fatal(1, "bblpf_bench: step %g s does not divide the period %g s", step, 1.0 / freq);
    if (cycles < 1 || settle < 0.0)
      $fatal(1, "bblpf_bench: cycles must be at least 1 and settle not negative");
    settle_steps = $rtoi($ceil(settle / step));
    last_step = settle_steps + cycles * steps_per_period;

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "bblpf_bench: cannot write %s", out_path);

    // step the model, recording after the settling time
    // Time comes from the step count, not from $realtime, so a step that the timescale
    // rounds does not shift the tone.
    half_step_ps = step * 1e12 / 2.0;
    count = 0;
    for (int n = 1; n <= last_step; n++) begin
      time_now = n * step;
      vin_diff = vin_dc + amplitude * $sin(2.0 * pi * freq * time_now);
      #(half_step_ps) clock = 1'b1;
      #(half_step_ps) clock = 1'b0;
      if (n > settle_steps) begin
        $fwrite(file, "%.15e %.15e %.15e\n", time_now, vin_diff, vout_diff);
        count++;
      end
    end

    $fclose(file);
    $display("bblpf_bench: done, %0d samples", count);
    $finish;
  end
endmodule
