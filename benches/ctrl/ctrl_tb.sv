// Corner bank and mode control with the filter model

`timescale 1ns / 1ps

module ctrl_tb;
  localparam real pi = 3.14159265358979323846;
  localparam real CLOCK_NS = 10.0;
  localparam real TONE_HZ = 20e6;
  localparam real TONE_VOLTS = 0.05;
  localparam int SETTLE_PERIODS = 6;
  localparam int MEASURE_PERIODS = 4;
  localparam real GAIN_TOLERANCE_DB = 0.1;
  localparam logic [5:0] DEFAULT_CODE = 6'd26;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] biquad_code_in = 6'd0;
  logic biquad_enable_in = 1'b0;
  logic ready;
  logic [5:0] code;
  logic [5:0] biquad_code;
  logic biquad_enable;
  logic [5:0] biquad_reset_code;

  logic model_clock = 1'b0;
  real vin_diff = 0.0;
  real vout_diff;

  real step, expected_db[64], measured_db[64];
  bit expected_known[64];
  int checks = 0, failures = 0, register_changes = 0, last_measured = -1;
  realtime last_change = -1.0;

  ctrl dut (.clk(clk), .rst_n(rst_n), .code_in(code_in), .biquad_code_in(biquad_code_in),
            .biquad_enable_in(biquad_enable_in), .load(load), .ready(ready), .code(code),
            .biquad_code(biquad_code), .biquad_enable(biquad_enable));
  bblpf_model model (.clock(model_clock), .code(code), .vin_diff(vin_diff), .vout_diff(vout_diff));

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // count the instants at which any register bit moves
  // Bits that move at the same instant count once, so a load split over two edges shows as two.
  always @(code or biquad_code or biquad_enable)
    if ($realtime != last_change) begin
      register_changes++;
      last_change = $realtime;
    end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("ctrl_tb: FAIL at %0d ns: %s (ready %b, code %0d, biquad code %0d, biquad enable %b)", $time,
               what, ready, code, biquad_code, biquad_enable);
    end
  endtask

  // compare all three registers with the expected settings
  task automatic check_registers(input logic [5:0] code_value, input logic [5:0] biquad_value,
                                 input logic enable_value, input string what);
    check(code === code_value, $sformatf("%s: code is not %0d", what, code_value));
    check(biquad_code === biquad_value, $sformatf("%s: biquad code is not %0d", what, biquad_value));
    check(biquad_enable === enable_value, $sformatf("%s: biquad enable is not %b", what, enable_value));
  endtask

  // drive SoC inputs after a rising edge, as a register on the same clock would
  task automatic after_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic set_inputs(input logic [5:0] code_value, input logic [5:0] biquad_value, input logic enable_value);
    code_in = code_value;
    biquad_code_in = biquad_value;
    biquad_enable_in = enable_value;
  endtask

  task automatic strobe(input logic [5:0] code_value, input logic [5:0] biquad_value, input logic enable_value,
                        output bit taken);
    set_inputs(code_value, biquad_value, enable_value);
    load = 1'b1;
    @(posedge clk);
    taken = ready;
    #1;
    load = 1'b0;
  endtask

  // step the model with a sine and return the gain at the tone over whole periods
  task automatic model_gain(output real gain_db);
    int steps_per_period, total;
    real phase, sum_in_sin, sum_in_cos, sum_out_sin, sum_out_cos;
    steps_per_period = $rtoi(1.0 / (TONE_HZ * step) + 0.5);
    total = (SETTLE_PERIODS + MEASURE_PERIODS) * steps_per_period;
    sum_in_sin = 0.0;
    sum_in_cos = 0.0;
    sum_out_sin = 0.0;
    sum_out_cos = 0.0;
    for (int n = 1; n <= total; n++) begin
      phase = 2.0 * pi * n / steps_per_period;
      vin_diff = TONE_VOLTS * $sin(phase);
      #(step * 0.5e9) model_clock = 1'b1;
      #(step * 0.5e9) model_clock = 1'b0;
      if (n > SETTLE_PERIODS * steps_per_period) begin
        sum_in_sin += vin_diff * $sin(phase);
        sum_in_cos += vin_diff * $cos(phase);
        sum_out_sin += vout_diff * $sin(phase);
        sum_out_cos += vout_diff * $cos(phase);
      end
    end
    gain_db = 10.0 * $log10((sum_out_sin ** 2 + sum_out_cos ** 2) / (sum_in_sin ** 2 + sum_in_cos ** 2));
  endtask

  // measure the model at the present code against the network's expectation
  task automatic check_response();
    real gain_db;
    model_gain(gain_db);
    measured_db[code] = gain_db;
    $display("ctrl_tb: code %0d gives %.3f dB at %g MHz, expected %.3f dB", code, gain_db, TONE_HZ / 1e6,
             expected_db[code]);
    check(expected_known[code], $sformatf("no expected gain for code %0d", code));
    check($abs(gain_db - expected_db[code]) < GAIN_TOLERANCE_DB,
          $sformatf("model gain %.3f dB at code %0d, expected %.3f dB", gain_db, code, expected_db[code]));
    if (last_measured >= 0 && last_measured != code)
      check((gain_db - measured_db[last_measured]) * (expected_db[code] - expected_db[last_measured]) > 0.0,
            $sformatf("gain moved the wrong way from code %0d to %0d", last_measured, code));
    last_measured = code;
  endtask

  // load both codes and the enable while ready and check that they arrive together on one edge
  // The model runs only when the code moved, because the biquad's settings do not reach it.
  task automatic load_settings(input logic [5:0] code_value, input logic [5:0] biquad_value,
                               input logic enable_value);
    bit taken, moved, code_moved;
    int changes;
    string what;
    what = $sformatf("load of code %0d, biquad code %0d, enable %b", code_value, biquad_value, enable_value);
    moved = {code, biquad_code, biquad_enable} !== {code_value, biquad_value, enable_value};
    code_moved = code !== code_value;
    changes = register_changes;
    strobe(code_value, biquad_value, enable_value, taken);
    check(taken, $sformatf("ready low at the %s", what));
    check_registers(code_value, biquad_value, enable_value, $sformatf("%s, on its edge", what));
    repeat (3) after_edge();
    check_registers(code_value, biquad_value, enable_value, $sformatf("%s, three edges later", what));
    check(register_changes - changes == moved,
          $sformatf("%s arrived in %0d changes", what, register_changes - changes));
    if (code_moved)
      check_response();
  endtask

  // release reset between edges and strobe a load on the first edge after it
  task automatic release_and_load(input logic [5:0] code_value, input logic [5:0] biquad_value,
                                  input logic enable_value);
    bit taken;
    #3 rst_n = 1'b1;
    strobe(code_value, biquad_value, enable_value, taken);
    check(!taken, "ready was high on the first edge after reset's release");
    check_registers(DEFAULT_CODE, biquad_reset_code, 1'b0, "a refused load on the first edge after reset");
    after_edge();
    check(ready === 1'b1, "ready not high two edges after reset's release");
    repeat (2) after_edge();
    check_registers(DEFAULT_CODE, biquad_reset_code, 1'b0, "two edges after a refused load");
  endtask

  initial begin
    string expected_path, line;
    int file, read, value;
    real gain;

    if (!$value$plusargs("step=%f", step))
      $fatal(1, "ctrl_tb: missing +step");
    if (!$value$plusargs("expected=%s", expected_path))
      $fatal(1, "ctrl_tb: missing +expected");

    // read the biquad's reset code from the RTL
    // Its value is kept in one parameter of ctrl until the biquad's trim sets it, so the bench
    // takes it from there.
    biquad_reset_code = dut.BIQUAD_DEFAULT_CODE;

    // read the expected gain at each code
    file = $fopen(expected_path, "r");
    if (file == 0)
      $fatal(1, "ctrl_tb: cannot read %s", expected_path);
    while ($fgets(line, file)) begin
      if (line.substr(0, 0) == "#")
        continue;
      read = $sscanf(line, "%d %f", value, gain);
      if (read != 2 || value < 0 || value > 63)
        $fatal(1, "ctrl_tb: %s: expected lines of a code and a gain in dB, got %s", expected_path, line);
      expected_db[value] = gain;
      expected_known[value] = 1'b1;
    end
    $fclose(file);

    // assert reset between edges, before the first edge
    #2 rst_n = 1'b0;
    #1;
    check(ready === 1'b0, "ready high at once in reset");
    check_registers(DEFAULT_CODE, biquad_reset_code, 1'b0, "reset did not act at once");
    $display("ctrl_tb: reset asserted, code %0d, biquad code %0d, biquad enable %b", code, biquad_code,
             biquad_enable);

    // load during reset
    set_inputs(6'd5, ~biquad_reset_code, 1'b1);
    load = 1'b1;
    repeat (2) after_edge();
    load = 1'b0;
    check(ready === 1'b0, "ready rose during reset");
    check_registers(DEFAULT_CODE, biquad_reset_code, 1'b0, "a load during reset");

    // load on the first edge after release
    release_and_load(6'd5, ~biquad_reset_code, 1'b1);
    $display("ctrl_tb: out of reset, code %0d", code);
    check_response();

    // load both codes and the enable across their ranges
    load_settings(6'd0, 6'd37, 1'b1);
    load_settings(6'd63, 6'd26, 1'b0);
    load_settings(6'd40, 6'd63, 1'b1);
    load_settings(6'd12, 6'd0, 1'b0);

    // move only the biquad's settings, then repeat that load
    load_settings(6'd12, 6'd50, 1'b1);
    load_settings(6'd12, 6'd50, 1'b1);
    $display("ctrl_tb: loads done");

    // hold load high while the inputs move, then drop it
    set_inputs(6'd30, 6'd10, 1'b0);
    load = 1'b1;
    after_edge();
    check_registers(6'd30, 6'd10, 1'b0, "a held load, first edge");
    set_inputs(6'd31, 6'd11, 1'b1);
    after_edge();
    check_registers(6'd31, 6'd11, 1'b1, "a held load, second edge");
    load = 1'b0;
    set_inputs(6'd7, 6'd3, 1'b0);
    repeat (2) after_edge();
    check_registers(6'd31, 6'd11, 1'b1, "the inputs moved without a load");

    // reset in the middle of operation, then the first-edge load again
    #2 rst_n = 1'b0;
    #1;
    check(ready === 1'b0, "ready high at once in a reset in operation");
    check_registers(DEFAULT_CODE, biquad_reset_code, 1'b0, "a reset in operation did not act at once");
    repeat (2) after_edge();
    release_and_load(6'd50, 6'd44, 1'b1);
    check_response();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("ctrl_tb: done");
    $finish;
  end
endmodule
