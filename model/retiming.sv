`timescale 1ps/1fs

module retiming (
    input  real        edge_ps,
    input  logic [1:0] quad,
    input  logic [4:0] delay,
    output real        path_ps,
    output real        sample_ps
);
  import lane_params::*;

  always @* begin
    path_ps = 0.0;
    if (loaded && (^{quad, delay}) !== 1'bx) path_ps = quad_ps[quad] + delay_ps[delay];
    sample_ps = edge_ps + path_ps;
  end

endmodule
