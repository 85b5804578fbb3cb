// Corner bank control

module ctrl #(
  parameter int WIDTH = 6,
  parameter logic [WIDTH-1:0] DEFAULT_CODE = 6'd26
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] code_in,
  input  logic             load,
  output logic             ready,
  output logic [WIDTH-1:0] code
);

  logic [1:0] release_sync;

  // assert reset at once, release it two edges later
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign ready = release_sync[1];

  // take every bit of a load on one edge
  // The register stays in reset until ready is high, so a load that arrives earlier is refused
  // with ready low on the same edge, where the SoC sees it.
  always_ff @(posedge clk or negedge ready)
    if (!ready)
      code <= DEFAULT_CODE;
    else if (load)
      code <= code_in;

endmodule
