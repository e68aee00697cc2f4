`timescale 1ps/1fs

module bank (
    input  logic        tick,
    input  logic        pd,
    input  real         period_ps,
    input  logic        decided,
    output logic        clk4,
    output logic [1:0]  gray,
    output logic [31:0] bus
);
  import lane_params::*;

  logic [31:0] word = '0;
  longint      count = 0;
  bit          released = 0;
  real         last_ps = -1e9;

  initial begin
    clk4 = 0;
    gray = 2'b10;
    bus = '0;
  end

  // parked in state 3 (gray 10, clk4 low)
  always @(posedge pd) begin
    clk4 <= 0;
    gray <= 2'b10;
    released = 0;
  end

  // a tick after a gap is the ring's first after a start; the divider leaves its parked
  // state at the first word boundary, bank_first_bit decided bits later
  always @(tick) begin
    int position;
    int state;
    if (loaded && pd === 1'b0) begin
      if ($realtime - last_ps > 2.5 * period_ps) begin
        count = 0;
        released = 0;
      end
      last_ps = $realtime;
      position = int'(((count - bank_first_bit) % 32 + 32) % 32);
      if (position == 0) released = 1;
      if (released) begin
        if (position == 0) bus <= word;
        word[position] = decided;
        state = position / 8;
        gray <= 2'(state ^ (state >> 1));
        clk4 <= state < 2;
      end
      count++;
    end
  end

endmodule
