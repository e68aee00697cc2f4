`timescale 1ps/1fs

module rx_margin_scan #(
    parameter int unsigned QUADRANT_CODES = 20,
    parameter int unsigned POINTS = 68,
    parameter int unsigned DELAY_UP_POINTS = 52,
    parameter int unsigned H1_UP_POINTS = 44,
    // points either side of an open origin past which a span is taken as cut
    parameter int unsigned DELAY_REACH = 24,
    parameter int unsigned H1_REACH = 34,
    parameter int unsigned POINT_WORDS = 10,
    parameter int unsigned COUNT_WORDS = 8,
    parameter int unsigned LATENCY = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              threshold_sweep,
    input  logic [1:0]        start_quad,
    input  logic [4:0]        start_delay,
    input  logic [6:0]        word_errors,
    output logic [1:0]        quad,
    output logic [4:0]        delay,
    output logic signed [6:0] threshold,
    output logic [6:0]        span,
    output logic              done,
    output logic              good
);

  typedef enum logic [2:0] {
    SCAN_IDLE, SCAN_LEG, SCAN_RUN, SCAN_FINISH, SCAN_MOVE
  } scan_state_t;

  scan_state_t        scan_state;
  logic               sweep_h1;
  logic               downward;
  logic               seek_edge;
  logic [6:0]         used;
  logic [6:0]         leg_points;
  logic [6:0]         applied;
  logic [6:0]         measured;
  logic [4:0]         phase;
  logic [LATENCY-1:0] applied_pipe;
  logic               counting;
  logic [3:0]         counted;
  logic [10:0]        errors;
  logic               in_run;
  logic signed [7:0]  run_first;
  logic signed [7:0]  lower;
  logic signed [7:0]  upper;
  logic               earlier;
  logic [6:0]         steps;
  logic [1:0]         origin_quad;
  logic [4:0]         origin_delay;
  logic               step_later;
  logic [1:0]         next_quad;
  logic [4:0]         next_delay;
  logic               point_ready;
  logic               point_clean;
  logic signed [7:0]  offset;
  logic               last_point;
  logic               at_reach;
  logic [6:0]         remaining;
  logic [6:0]         reach;

  rx_phase_step #(.QUADRANT_CODES(QUADRANT_CODES)) stepper (
    .quad(quad), .delay(delay), .later(step_later),
    .next_quad(next_quad), .next_delay(next_delay)
  );

  assign step_later  = (scan_state == SCAN_MOVE) ? !earlier : !downward;
  assign point_ready = counting && counted == 4'(COUNT_WORDS - 1);
  assign point_clean = errors + {4'd0, word_errors} == '0;
  assign offset      = downward ? -8'sd1 - $signed({1'b0, measured}) : $signed({1'b0, measured});
  assign last_point  = measured + 7'd1 == leg_points;
  assign reach       = sweep_h1 ? 7'(H1_REACH) : 7'(DELAY_REACH);
  assign at_reach    = in_run && run_first == 0 && point_clean && measured + 7'd1 == reach;
  assign remaining   = 7'(POINTS) - used - (applied < leg_points ? 7'd1 : 7'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_state   <= SCAN_IDLE;
      sweep_h1     <= 1'b0;
      downward     <= 1'b0;
      seek_edge    <= 1'b0;
      used         <= '0;
      leg_points   <= '0;
      applied      <= '0;
      measured     <= '0;
      phase        <= '0;
      applied_pipe <= '0;
      counting     <= 1'b0;
      counted      <= '0;
      errors       <= '0;
      in_run       <= 1'b0;
      run_first    <= '0;
      lower        <= '0;
      upper        <= '0;
      earlier      <= 1'b0;
      steps        <= '0;
      origin_quad  <= 2'd1;
      origin_delay <= '0;
      quad         <= 2'd1;
      delay        <= '0;
      threshold    <= '0;
      span         <= '0;
      done         <= 1'b0;
      good         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        scan_state <= SCAN_IDLE;
      end else begin
        case (scan_state)
          SCAN_IDLE: if (start) begin
            scan_state   <= SCAN_LEG;
            sweep_h1     <= threshold_sweep;
            downward     <= 1'b0;
            used         <= '0;
            leg_points   <= threshold_sweep ? 7'(H1_UP_POINTS) : 7'(DELAY_UP_POINTS);
            origin_quad  <= start_quad;
            origin_delay <= start_delay;
            quad         <= start_quad;
            delay        <= start_delay;
            threshold    <= '0;
            good         <= 1'b0;
          end

          // a leg starts at the origin going later (or up), or one step before it
          // going earlier (or down); counts still in flight from the last leg are dropped
          SCAN_LEG: begin
            scan_state   <= SCAN_RUN;
            applied      <= '0;
            measured     <= '0;
            phase        <= '0;
            applied_pipe <= '0;
            counting     <= 1'b0;
            in_run       <= 1'b0;
            if (downward) begin
              if (sweep_h1) threshold <= -7'sd1;
              else begin
                quad  <= next_quad;
                delay <= next_delay;
              end
            end
          end

          // codes move every POINT_WORDS words and each count trails its code by
          // LATENCY words, so no count sees a neighbouring point's code
          SCAN_RUN: begin
            applied_pipe <= {applied_pipe[LATENCY-2:0], phase == '0 && applied < leg_points};
            if (phase == 5'(POINT_WORDS - 1)) begin
              phase <= '0;
              if (applied < leg_points) begin
                applied <= applied + 7'd1;
                used    <= used + 7'd1;
              end
              if (applied + 7'd1 < leg_points) begin
                if (sweep_h1) threshold <= downward ? threshold - 7'sd1 : threshold + 7'sd1;
                else begin
                  quad  <= next_quad;
                  delay <= next_delay;
                end
              end
            end else begin
              phase <= phase + 5'd1;
            end

            if (applied_pipe[LATENCY-1]) begin
              counting <= 1'b1;
              counted  <= '0;
              errors   <= '0;
            end else if (counting) begin
              counted <= counted + 4'd1;
              errors  <= errors + {4'd0, word_errors};
              if (point_ready) counting <= 1'b0;
            end

            if (point_ready) begin
              measured <= measured + 7'd1;
              if (!downward) begin
                // a span that opens after the origin ends the scan when it closes, and
                // one open at the origin takes its lower edge from a downward leg
                if (point_clean && !in_run) begin
                  in_run    <= 1'b1;
                  run_first <= offset;
                end
                if (!point_clean && in_run || last_point || at_reach) begin
                  lower <= in_run ? run_first : offset;
                  upper <= point_clean ? offset : offset - 8'sd1;
                  if (in_run && run_first != 0 || !in_run && point_clean && offset != 0) begin
                    scan_state <= SCAN_FINISH;
                  end else begin
                    scan_state <= SCAN_LEG;
                    downward   <= 1'b1;
                    seek_edge  <= in_run || point_clean;
                    quad       <= origin_quad;
                    delay      <= origin_delay;
                    leg_points <= (at_reach && remaining > reach) ? reach : remaining;
                  end
                end
              end else if (seek_edge) begin
                if (point_clean) lower <= offset;
                if (!point_clean || last_point) scan_state <= SCAN_FINISH;
              end else begin
                if (point_clean) begin
                  lower <= offset;
                  if (!in_run) begin
                    in_run <= 1'b1;
                    upper  <= offset;
                  end
                end
                if (!point_clean && in_run || last_point) begin
                  if (in_run || point_clean) scan_state <= SCAN_FINISH;
                  else begin
                    scan_state <= SCAN_IDLE;
                    span       <= '0;
                    done       <= 1'b1;
                  end
                end
              end
            end
          end

          // centre of the error-free span, reached from the origin by the sweep's own steps
          SCAN_FINISH: begin
            scan_state <= SCAN_MOVE;
            span       <= 7'(upper - lower + 8'sd1);
            earlier    <= upper + lower < 0;
            steps      <= 7'(((upper + lower) >>> 1) < 0 ? -((upper + lower) >>> 1) : (upper + lower) >>> 1);
            quad       <= origin_quad;
            delay      <= origin_delay;
            if (sweep_h1) threshold <= 7'((upper + lower) >>> 1);
          end

          SCAN_MOVE: begin
            if (steps == '0 || sweep_h1) begin
              scan_state <= SCAN_IDLE;
              done       <= 1'b1;
              good       <= 1'b1;
            end else begin
              steps <= steps - 7'd1;
              quad  <= next_quad;
              delay <= next_delay;
            end
          end

          default: scan_state <= SCAN_IDLE;
        endcase
      end
    end
  end

endmodule
