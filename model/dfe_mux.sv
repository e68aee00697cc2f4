`timescale 1ps/1fs

module dfe_mux (
    input  logic tick,
    input  logic q_a,
    input  logic q_b,
    input  logic cal_a,
    input  logic cal_b,
    input  logic sent_in,
    output logic decided,
    output logic sent
);

  logic sent_latched = 0;

  initial begin
    decided = 0;
    sent = 0;
  end

  // the last decision selects latch A (+h1) after a one
  always @(tick) begin
    if (cal_a === 1'b1) decided <= q_a;
    else if (cal_b === 1'b1) decided <= q_b;
    else decided <= decided ? q_a : q_b;
    sent_latched <= sent_in;
    sent <= sent_latched;
  end

endmodule
