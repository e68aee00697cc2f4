`timescale 1ps/1fs

module bank (
    input  logic        tick,
    input  logic        publish,
    input  logic        pd,
    input  real         period_ps,
    input  logic        decided,
    output logic        clk4,
    output logic [1:0]  gray,
    output logic [31:0] bus
);
  import lane_params::*;

  logic [31:0] word = '0;
  logic [31:0] finished = '0;
  logic [31:0] word_out = '0;
  logic        clock_out = 0;
  logic [1:0]  state_out = 2'b10;
  logic [31:0] next_word_out = '0;
  logic        next_clock = 0;
  logic [1:0]  next_state = 2'b10;
  bit          pending = 0;
  longint      count = 0;
  bit          released = 0;
  real         last_ps = -1e9;

  assign clk4 = clock_out;
  assign gray = state_out;
  assign bus = word_out;

  // a tick after a gap is the ring's first after a start, and the divider leaves its
  // parked state at the first word boundary, bank_first_bit decided bits later. a word
  // goes to the bus one ring cycle after clk4 rises, so that it changes after that edge
  always @(tick) if (loaded && pd === 1'b0) begin
    int position;
    int state;
    if ($realtime - last_ps > 2.5 * period_ps) begin
      count = 0;
      released = 0;
    end
    last_ps = $realtime;
    position = int'(((count - longint'(bank_first_bit)) % 32 + 32) % 32);
    if (position == 0) released = 1;
    if (released) begin
      if (position == 0) finished = word;
      next_word_out = position == 1 ? finished : word_out;
      word[position] = decided;
      state = position / 8;
      next_state = 2'(state ^ (state >> 1));
      next_clock = state < 2;
      pending = 1;
    end
    count++;
  end

  // parked in state 3 (gray 10, clk4 low) while pd is high
  always @(publish or posedge pd) begin
    if (pd === 1'b1) begin
      clock_out = 0;
      state_out = 2'b10;
      released = 0;
      pending = 0;
    end
    else if (pending) begin
      word_out = next_word_out;
      state_out = next_state;
      clock_out = next_clock;
      pending = 0;
    end
  end

endmodule
