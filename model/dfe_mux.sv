`timescale 1ps/1fs

module dfe_mux (
    input  logic tick,
    input  logic publish,
    input  logic q_a,
    input  logic q_b,
    input  logic cal_a,
    input  logic cal_b,
    input  logic sent_in,
    output logic decided,
    output logic sent
);

  logic decided_state = 0;
  logic sent_state = 0;
  logic sent_latched = 0;
  logic next_decided = 0;
  logic next_sent = 0;
  logic next_latched = 0;

  assign decided = decided_state;
  assign sent = sent_state;

  // the last decision selects latch A (+h1) after a one
  always @(tick) begin
    if (cal_a === 1'b1) next_decided = q_a;
    else if (cal_b === 1'b1) next_decided = q_b;
    else next_decided = decided_state ? q_a : q_b;
    next_latched = sent_in;
    next_sent = sent_latched;
  end

  always @(publish) begin
    decided_state = next_decided;
    sent_latched = next_latched;
    sent_state = next_sent;
  end

endmodule
