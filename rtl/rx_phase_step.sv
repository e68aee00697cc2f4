`timescale 1ps/1fs

module rx_phase_step #(
    // delay codes that span one quadrant (25 ps)
    parameter int unsigned QUADRANT_CODES = 20
) (
    input  logic [1:0] quad,
    input  logic [4:0] delay,
    input  logic       later,
    output logic [1:0] next_quad,
    output logic [4:0] next_delay
);

  // carry into the neighbouring quadrant at either end of the delay line
  always_comb begin
    next_quad  = quad;
    next_delay = delay;
    if (later) begin
      if (delay == 5'd31) begin
        next_quad  = quad + 2'd1;
        next_delay = 5'(31 - QUADRANT_CODES);
      end else begin
        next_delay = delay + 5'd1;
      end
    end else begin
      if (delay == 5'd0) begin
        next_quad  = quad - 2'd1;
        next_delay = 5'(QUADRANT_CODES);
      end else begin
        next_delay = delay - 5'd1;
      end
    end
  end

endmodule
