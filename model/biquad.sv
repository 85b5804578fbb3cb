// Second-order stage model

`timescale 1ps / 1fs

// Tow-Thomas biquad as a differential half circuit: every voltage is half the differential one,
// every admittance per side. The lossy integrator (x1 to o1) takes the input through rin and the
// other half's output through rfb; the output integrator (x2 to o2) follows it through r2.
module biquad_model (
  input logic clock,
  input real vin_diff,
  output real vout_diff
);
  localparam real pi = 3.14159265358979323846;
  localparam int x1 = 0, o1 = 1, x2 = 2, o2 = 3, ground = -1, nodes = 4;

  // network at the run's code
  real rin, rq, rfb, r2, c1, c2, cx1, co1, cx2, co2;

  // OTA two-ports, the output integrator's two in parallel
  real gm[2], gm_pole_hz[2], gin[2], cin[2], gout[2], cout[2], gfb[2], cfb[2];
  int ota_input[2] = '{x1, x2};
  int ota_output[2] = '{o1, o2};

  real step, rate;

  // node equations: cap dv/dt + cond v + the OTAs' currents = drive v_in
  real cap[nodes][nodes], cond[nodes][nodes], drive[nodes];

  // trapezoidal coefficients of each transconductance pole
  real pole_hold[2], pole_now[2], pole_next[2];

  // state at the present time point
  real v[nodes], i_gm[2], v_in = 0.0;

  // the new time point's system
  real lhs[nodes][nodes], rhs[nodes], v_new[nodes], i_gm_known[2], v_in_new;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "biquad_model: missing +%s", name);
    return value;
  endfunction

  function automatic real optional(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      value = 0.0;
    return value;
  endfunction

  // add an admittance g + s c between two nodes, or from a node to ground
  task automatic branch(input int a, input int b, input real g, input real c);
    cond[a][a] += g;
    cap[a][a] += c;
    if (b != ground) begin
      cond[b][b] += g;
      cap[b][b] += c;
      cond[a][b] -= g;
      cap[a][b] -= c;
      cond[b][a] -= g;
      cap[b][a] -= c;
    end
  endtask

  // add a conductance from node a to the other half's node b
  task automatic crossed(input int a, input int b, input real g);
    cond[a][a] += g;
    cond[b][b] += g;
    cond[a][b] += g;
    cond[b][a] += g;
  endtask

  // solve lhs v_new = rhs by elimination with partial pivoting
  task automatic solve_nodes();
    int pivot;
    real factor, swap;
    for (int k = 0; k < nodes; k++) begin
      pivot = k;
      for (int r = k + 1; r < nodes; r++)
        if ($abs(lhs[r][k]) > $abs(lhs[pivot][k]))
          pivot = r;
      if (lhs[pivot][k] == 0.0)
        $fatal(1, "biquad_model: the node equations are singular");
      for (int c = 0; c < nodes; c++) begin
        swap = lhs[k][c];
        lhs[k][c] = lhs[pivot][c];
        lhs[pivot][c] = swap;
      end
      swap = rhs[k];
      rhs[k] = rhs[pivot];
      rhs[pivot] = swap;
      for (int r = k + 1; r < nodes; r++) begin
        factor = lhs[r][k] / lhs[k][k];
        for (int c = k; c < nodes; c++)
          lhs[r][c] -= factor * lhs[k][c];
        rhs[r] -= factor * rhs[k];
      end
    end
    for (int k = nodes - 1; k >= 0; k--) begin
      v_new[k] = rhs[k];
      for (int c = k + 1; c < nodes; c++)
        v_new[k] -= lhs[k][c] * v_new[c];
      v_new[k] /= lhs[k][k];
    end
  endtask

  initial begin
    // read parameters
    rin = required("bq_rin");
    rq = required("bq_rq");
    rfb = required("bq_rfb");
    r2 = required("bq_r2");
    c1 = required("bq_c1");
    c2 = required("bq_c2");
    cx1 = required("bq_cx1");
    co1 = required("bq_co1");
    cx2 = required("bq_cx2");
    co2 = required("bq_co2");
    for (int k = 0; k < 2; k++) begin
      gm[k] = required($sformatf("bq_gm%0d", k + 1));
      gm_pole_hz[k] = optional($sformatf("bq_gm%0d_pole_hz", k + 1));
      gin[k] = required($sformatf("bq_gin%0d", k + 1));
      cin[k] = required($sformatf("bq_cin%0d", k + 1));
      gout[k] = required($sformatf("bq_gout%0d", k + 1));
      cout[k] = required($sformatf("bq_cout%0d", k + 1));
      gfb[k] = required($sformatf("bq_gfb%0d", k + 1));
      cfb[k] = required($sformatf("bq_cfb%0d", k + 1));
    end
    step = required("step");
    if (step <= 0.0 || rin <= 0.0 || rq <= 0.0 || rfb <= 0.0 || r2 <= 0.0 || gm_pole_hz[0] < 0.0 || gm_pole_hz[1] < 0.0)
      $fatal(1, "biquad_model: step and the resistors must be positive, the poles not negative");

    // stamp the network
    for (int r = 0; r < nodes; r++) begin
      drive[r] = 0.0;
      v[r] = 0.0;
      for (int c = 0; c < nodes; c++) begin
        cap[r][c] = 0.0;
        cond[r][c] = 0.0;
      end
    end
    cond[x1][x1] += 1.0 / rin;
    drive[x1] = 1.0 / rin;
    branch(x1, o1, 1.0 / rq, c1);
    crossed(x1, o2, 1.0 / rfb);
    branch(o1, x2, 1.0 / r2, 0.0);
    branch(x2, o2, 0.0, c2);
    branch(x1, ground, 0.0, cx1);
    branch(o1, ground, 0.0, co1);
    branch(x2, ground, 0.0, cx2);
    branch(o2, ground, 0.0, co2);

    // stamp the OTAs' shunts and feedback, and discretize their transconductance poles
    rate = 2.0 / step;
    for (int k = 0; k < 2; k++) begin
      branch(ota_input[k], ground, gin[k], cin[k]);
      branch(ota_output[k], ground, gout[k], cout[k]);
      branch(ota_input[k], ota_output[k], gfb[k], cfb[k]);
      if (gm_pole_hz[k] > 0.0) begin
        pole_hold[k] = (1.0 - pi * gm_pole_hz[k] * step) / (1.0 + pi * gm_pole_hz[k] * step);
        pole_now[k] = pi * gm_pole_hz[k] * step / (1.0 + pi * gm_pole_hz[k] * step);
        pole_next[k] = pole_now[k];
      end else begin
        pole_hold[k] = 0.0;
        pole_now[k] = 0.0;
        pole_next[k] = 1.0;
      end
      i_gm[k] = 0.0;
    end
    vout_diff = 0.0;
  end

  // node equations, integrated by the trapezoidal rule
  //   x1: g_in (v_x1 - v_in) + (1/rq + s c1) (v_x1 - v_o1) + (v_x1 + v_o2) / rfb + OTA 1's input = 0
  //   o1: (1/rq + s c1) (v_o1 - v_x1) + (v_o1 - v_x2) / r2 + OTA 1's output + i_gm1 = 0
  //   x2: (v_x2 - v_o1) / r2 + s c2 (v_x2 - v_o2) + OTA 2's input = 0
  //   o2: s c2 (v_o2 - v_x2) + (v_o2 + v_x1) / rfb + OTA 2's output + i_gm2 = 0
  //   i_gm + di_gm/dt / (2 pi gm_pole_hz) = gm v_x, each OTA from its own input
  always @(posedge clock) begin
    v_in_new = vin_diff / 2.0;

    // collect the present point's terms
    for (int r = 0; r < nodes; r++) begin
      rhs[r] = drive[r] * (v_in + v_in_new);
      for (int c = 0; c < nodes; c++) begin
        rhs[r] += (rate * cap[r][c] - cond[r][c]) * v[c];
        lhs[r][c] = rate * cap[r][c] + cond[r][c];
      end
    end

    // add each OTA's current, known from the present point and proportional to the new one
    for (int k = 0; k < 2; k++) begin
      i_gm_known[k] = pole_hold[k] * i_gm[k] + gm[k] * pole_now[k] * v[ota_input[k]];
      rhs[ota_output[k]] -= i_gm[k] + i_gm_known[k];
      lhs[ota_output[k]][ota_input[k]] += gm[k] * pole_next[k];
    end
    solve_nodes();

    // advance
    for (int k = 0; k < 2; k++)
      i_gm[k] = i_gm_known[k] + gm[k] * pole_next[k] * v_new[ota_input[k]];
    for (int r = 0; r < nodes; r++)
      v[r] = v_new[r];
    v_in = v_in_new;
    vout_diff = 2.0 * v[o2];
  end
endmodule

// Drives the first stage's model with a sine into the second-order stage's and writes time,
// vin_diff and vout_diff to +out, and time, vin_diff and the first stage's output to +middle.
module cascade_bench;
  localparam real pi = 3.14159265358979323846;

  real step, freq, amplitude, settle, vin_dc, quarter_step_ps, time_now;
  int cycles, steps_per_period, settle_steps, last_step, count, file, middle_file;
  string out_path, middle_path;

  logic first_clock = 1'b0, second_clock = 1'b0;
  logic [5:0] code;
  real vin_diff = 0.0;
  real vmid_diff, vout_diff;
  int code_value;

  bblpf_model first (.clock(first_clock), .code(code), .vin_diff(vin_diff), .vout_diff(vmid_diff));
  biquad_model second (.clock(second_clock), .vin_diff(vmid_diff), .vout_diff(vout_diff));

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "cascade_bench: missing +%s", name);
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
      $fatal(1, "cascade_bench: missing +cycles");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "cascade_bench: missing +out");
    if (!$value$plusargs("middle=%s", middle_path))
      $fatal(1, "cascade_bench: missing +middle");
    if (!$value$plusargs("code=%d", code_value) && !$value$plusargs("code_ref=%d", code_value))
      code_value = 0;
    if (code_value < 0 || code_value > 63)
      $fatal(1, "cascade_bench: code %0d is outside 0 to 63", code_value);
    code = code_value[5:0];

    // check that the step divides the period
    steps_per_period = $rtoi(1.0 / (freq * step) + 0.5);
    if (steps_per_period < 1 || $abs(steps_per_period * step * freq - 1.0) > 1e-9)
      $fatal(1, "cascade_bench: step %g s does not divide the period %g s", step, 1.0 / freq);
    if (cycles < 1 || settle < 0.0)
      $fatal(1, "cascade_bench: cycles must be at least 1 and settle not negative");
    settle_steps = $rtoi($ceil(settle / step));
    last_step = settle_steps + cycles * steps_per_period;

    file = $fopen(out_path, "w");
    middle_file = $fopen(middle_path, "w");
    if (file == 0 || middle_file == 0)
      $fatal(1, "cascade_bench: cannot write %s or %s", out_path, middle_path);

    // step the first stage, then the second-order stage on the first stage's new output
    // Time comes from the step count, not from $realtime, so a step that the timescale
    // rounds does not shift the tone.
    quarter_step_ps = step * 1e12 / 4.0;
    count = 0;
    for (int n = 1; n <= last_step; n++) begin
      time_now = n * step;
      vin_diff = vin_dc + amplitude * $sin(2.0 * pi * freq * time_now);
      #(quarter_step_ps) first_clock = 1'b1;
      #(quarter_step_ps) second_clock = 1'b1;
      #(quarter_step_ps) begin
        first_clock = 1'b0;
        second_clock = 1'b0;
      end
      #(quarter_step_ps);
      if (n > settle_steps) begin
        $fwrite(file, "%.15e %.15e %.15e\n", time_now, vin_diff, vout_diff);
        $fwrite(middle_file, "%.15e %.15e %.15e\n", time_now, vin_diff, vmid_diff);
        count++;
      end
    end

    $fclose(file);
    $fclose(middle_file);
    $display("cascade_bench: done, %0d samples", count);
    $finish;
  end
endmodule
