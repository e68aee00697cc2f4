`timescale 1ps/1fs

module rx_align #(
    parameter int unsigned QUADRANT_CODES = 20,
    parameter int unsigned THRESHOLD = 4,
    parameter int unsigned REVERSALS = 3,
    parameter int unsigned TIMEOUT_WORDS = 400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       align,
    input  logic [1:0] start_quad,
    input  logic [4:0] start_delay,
    output logic [1:0] quad,
    output logic [4:0] delay,
    output logic       done,
    output logic       good
);

  logic              running;
  logic signed [5:0] integrator;
  logic              last_later;
  logic              stepped;
  logic [3:0]        reversals;
  logic [9:0]        words;
  logic signed [5:0] next_integrator;
  logic              step;
  logic              later;
  logic [1:0]        next_quad;
  logic [4:0]        next_delay;

  // a late clock (align high) counts down and calls for less delay
  assign next_integrator = align ? integrator - 6'sd1 : integrator + 6'sd1;
  assign step  = next_integrator == 6'sd0 - 6'(THRESHOLD) || next_integrator == 6'(THRESHOLD);
  assign later = !align;

  rx_phase_step #(.QUADRANT_CODES(QUADRANT_CODES)) stepper (
    .quad(quad), .delay(delay), .later(later),
    .next_quad(next_quad), .next_delay(next_delay)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      integrator <= '0;
      last_later <= 1'b0;
      stepped    <= 1'b0;
      reversals  <= '0;
      words      <= '0;
      quad       <= 2'd1;
      delay      <= '0;
      done       <= 1'b0;
      good       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        running <= 1'b0;
      end else if (start) begin
        running    <= 1'b1;
        integrator <= '0;
        stepped    <= 1'b0;
        reversals  <= '0;
        words      <= '0;
        quad       <= start_quad;
        delay      <= start_delay;
        good       <= 1'b0;
      end else if (running) begin
        words <= words + 10'd1;
        if (step) begin
          integrator <= '0;
          quad       <= next_quad;
          delay      <= next_delay;
          stepped    <= 1'b1;
          last_later <= later;
          if (stepped && later != last_later) reversals <= reversals + 4'd1;
        end else begin
          integrator <= next_integrator;
        end

        // the sign of the integrator alternating ends the step
        if (reversals == 4'(REVERSALS)) begin
          running <= 1'b0;
          done    <= 1'b1;
          good    <= 1'b1;
        end else if (words == 10'(TIMEOUT_WORDS)) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
