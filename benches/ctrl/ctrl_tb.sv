// Corner bank control with the filter model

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
  logic ready;
  logic [5:0] code;

  logic model_clock = 1'b0;
  real vin_diff = 0.0;
  real vout_diff;

  real step, expected_db[64], measured_db[64];
  bit expected_known[64];
  int checks = 0, failures = 0, code_changes = 0, last_measured = -1;

  ctrl dut (.clk(clk), .rst_n(rst_n), .code_in(code_in), .load(load), .ready(ready), .code(code));
  bblpf_model model (.clock(model_clock), .code(code), .vin_diff(vin_diff), .vout_diff(vout_diff));

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // count every change of the code, so that a code reached in two steps shows
  always @(code) code_changes++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("ctrl_tb: FAIL at %0d ns: %s (ready %b, code %0d)", $time, what, ready, code);
    end
  endtask

  // drive SoC inputs after a rising edge, as a register on the same clock would
  task automatic after_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic strobe(input logic [5:0] value, output bit taken);
    code_in = value;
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

  // load a code while ready and check that it arrives whole on one edge
  task automatic load_code(input logic [5:0] value);
    logic [5:0] previous;
    bit taken;
    int changes;
    previous = code;
    changes = code_changes;
    strobe(value, taken);
    check(taken, $sformatf("ready low at the load of code %0d", value));
    check(code === value, $sformatf("code %0d not taken on the load's edge", value));
    repeat (3) after_edge();
    check(code === value && code_changes - changes == (value != previous),
          $sformatf("code reached %0d in %0d changes", value, code_changes - changes));
    check_response();
  endtask

  // release reset between edges and strobe a load on the first edge after it
  task automatic release_and_load(input logic [5:0] value);
    bit taken;
    #3 rst_n = 1'b1;
    strobe(value, taken);
    if (taken)
      check(code === value, "a load taken on the first edge after reset did not arrive");
    else
      check(code === DEFAULT_CODE, "a refused load on the first edge after reset changed the code");
    check(!taken, "ready was high on the first edge after reset's release");
    after_edge();
    check(ready === 1'b1, "ready not high two edges after reset's release");
    repeat (2) after_edge();
    check(code === (taken ? value : DEFAULT_CODE), "the code moved after a refused load");
  endtask

  initial begin
    string expected_path, line;
    int file, read, value;
    real gain;

    if (!$value$plusargs("step=%f", step))
      $fatal(1, "ctrl_tb: missing +step");
    if (!$value$plusargs("expected=%s", expected_path))
      $fatal(1, "ctrl_tb: missing +expected");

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
    check(ready === 1'b0 && code === DEFAULT_CODE, "reset did not act at once");
    $display("ctrl_tb: reset asserted, code %0d", code);

    // load during reset
    code_in = 6'd5;
    load = 1'b1;
    repeat (2) after_edge();
    load = 1'b0;
    check(ready === 1'b0 && code === DEFAULT_CODE, "a load during reset changed the code");

    // load on the first edge after release
    release_and_load(6'd5);
    $display("ctrl_tb: out of reset, code %0d", code);
    check_response();

    // load codes across the bank
    load_code(6'd0);
    load_code(6'd63);
    load_code(6'd40);
    load_code(6'd12);
    $display("ctrl_tb: loads done");

    // hold load high while code_in moves, then drop it
    code_in = 6'd30;
    load = 1'b1;
    after_edge();
    check(code === 6'd30, "a held load did not take code 30");
    code_in = 6'd31;
    after_edge();
    check(code === 6'd31, "a held load did not take code 31");
    load = 1'b0;
    code_in = 6'd7;
    repeat (2) after_edge();
    check(code === 6'd31, "the code followed code_in without a load");

    // reset in the middle of operation, then the first-edge load again
    #2 rst_n = 1'b0;
    #1;
    check(ready === 1'b0 && code === DEFAULT_CODE, "a reset in operation did not return the code at once");
    repeat (2) after_edge();
    release_and_load(6'd50);
    check_response();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("ctrl_tb: done");
    $finish;
  end
endmodule
