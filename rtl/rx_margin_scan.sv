`timescale 1ps/1fs

module rx_margin_scan #(
    parameter int unsigned QUADRANT_CODES = 12,
    parameter int unsigned POINTS = 68,
    parameter int unsigned DELAY_LEAD = 24,
    parameter int signed   H1_FIRST = -24,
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

  localparam int H1_POINTS = (63 - H1_FIRST + 1 < POINTS) ? 63 - H1_FIRST + 1 : POINTS;

  typedef enum logic [2:0] {SCAN_IDLE, SCAN_BACK, SCAN_RUN, SCAN_FINISH, SCAN_MOVE} scan_state_t;

  scan_state_t          scan_state;
  logic                 sweep_h1;
  logic [6:0]           points;
  logic [6:0]           steps;
  logic [6:0]           applied;
  logic [6:0]           measured;
  logic [4:0]           phase;
  logic [LATENCY-1:0]   applied_pipe;
  logic                 counting;
  logic [3:0]           counted;
  logic [10:0]          errors;
  logic [6:0]           run_start;
  logic [6:0]           run_length;
  logic [6:0]           best_start;
  logic [6:0]           best_length;
  logic [1:0]           first_quad;
  logic [4:0]           first_delay;
  logic                 step_later;
  logic [1:0]           next_quad;
  logic [4:0]           next_delay;
  logic                 point_ready;
  logic                 point_clean;
  logic [6:0]           closed_length;

  rx_phase_step #(.QUADRANT_CODES(QUADRANT_CODES)) stepper (
    .quad(quad), .delay(delay), .later(step_later),
    .next_quad(next_quad), .next_delay(next_delay)
  );

  assign step_later    = scan_state != SCAN_BACK;
  assign point_ready   = counting && counted == 4'(COUNT_WORDS - 1);
  assign point_clean   = errors + {4'd0, word_errors} == '0;
  assign closed_length = run_length + {6'd0, point_clean};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_state   <= SCAN_IDLE;
      sweep_h1     <= 1'b0;
      points       <= '0;
      steps        <= '0;
      applied      <= '0;
      measured     <= '0;
      phase        <= '0;
      applied_pipe <= '0;
      counting     <= 1'b0;
      counted      <= '0;
      errors       <= '0;
      run_start    <= '0;
      run_length   <= '0;
      best_start   <= '0;
      best_length  <= '0;
      first_quad   <= 2'd1;
      first_delay  <= '0;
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
            scan_state  <= SCAN_BACK;
            sweep_h1    <= threshold_sweep;
            points      <= threshold_sweep ? 7'(H1_POINTS) : 7'(POINTS);
            steps       <= threshold_sweep ? '0 : 7'(DELAY_LEAD);
            quad        <= start_quad;
            delay       <= start_delay;
            threshold   <= threshold_sweep ? 7'(H1_FIRST) : threshold;
            good        <= 1'b0;
            best_length <= '0;
            run_length  <= '0;
          end

          // delay sweep starts DELAY_LEAD codes before the aligned phase
          SCAN_BACK: begin
            if (steps == '0) begin
              scan_state   <= SCAN_RUN;
              first_quad   <= quad;
              first_delay  <= delay;
              applied      <= '0;
              measured     <= '0;
              phase        <= '0;
              applied_pipe <= '0;
              counting     <= 1'b0;
            end else begin
              steps <= steps - 7'd1;
              quad  <= next_quad;
              delay <= next_delay;
            end
          end

          // codes move every POINT_WORDS words while each count trails its code by
          // LATENCY words, so a point's count never sees a neighbour's code
          SCAN_RUN: begin
            applied_pipe <= {applied_pipe[LATENCY-2:0], phase == '0 && applied < points};
            if (phase == 5'(POINT_WORDS - 1)) begin
              phase <= '0;
              if (applied < points) applied <= applied + 7'd1;
              if (applied + 7'd1 < points) begin
                if (sweep_h1) threshold <= threshold + 7'sd1;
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

            // longest error-free run; a run that did not begin at the first point
            // is a whole span, so its close ends the sweep
            if (point_ready) begin
              measured <= measured + 7'd1;
              if (point_clean) begin
                if (run_length == '0) run_start <= measured;
                run_length <= run_length + 7'd1;
              end
              if (!point_clean || measured + 7'd1 == points) begin
                run_length <= '0;
                if (closed_length > best_length) begin
                  best_length <= closed_length;
                  best_start  <= (run_length == '0) ? measured : run_start;
                end
                if (measured + 7'd1 == points
                    || (!point_clean && run_length != '0 && run_start != '0))
                  scan_state <= SCAN_FINISH;
              end
            end
          end

          SCAN_FINISH: begin
            span <= best_length;
            if (best_length == '0) begin
              scan_state <= SCAN_IDLE;
              done       <= 1'b1;
            end else begin
              scan_state <= SCAN_MOVE;
              quad       <= first_quad;
              delay      <= first_delay;
              steps      <= best_start + ((best_length - 7'd1) >> 1);
              if (sweep_h1) threshold <= 7'(H1_FIRST) + best_start + ((best_length - 7'd1) >> 1);
            end
          end

          // replay the sweep's own steps to the centre, so every carry lands as it did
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
