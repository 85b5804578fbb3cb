// Corner bank and mode control

module ctrl #(
  parameter int WIDTH = 6,
  parameter logic [WIDTH-1:0] DEFAULT_CODE = 6'd26,
  parameter logic [WIDTH-1:0] BIQUAD_DEFAULT_CODE = 6'd29
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] code_in,
  input  logic [WIDTH-1:0] biquad_code_in,
  input  logic             biquad_enable_in,
  input  logic             load,
  output logic             ready,
  output logic [WIDTH-1:0] code,
  output logic [WIDTH-1:0] biquad_code,
  output logic             biquad_enable
);

  logic [1:0] release_sync;

  // assert reset at once, release it two edges later
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign ready = release_sync[1];

  // take every bit of every register on one edge
  // The registers stay in reset until ready is high, so a load that arrives earlier is refused
  // with ready low on the same edge, where the SoC sees it. A new register goes in this block, so
  // that it shares the reset and the load edge.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      code <= DEFAULT_CODE;
      biquad_code <= BIQUAD_DEFAULT_CODE;
      biquad_enable <= 1'b0;
    end else if (load) begin
      code <= code_in;
      biquad_code <= biquad_code_in;
      biquad_enable <= biquad_enable_in;
    end

endmodule
