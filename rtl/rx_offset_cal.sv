`timescale 1ps/1fs

module rx_offset_cal #(
    parameter int unsigned FIRST_SETTLE_WORDS = 6,
    parameter int unsigned SETTLE_WORDS = 3,
    parameter int unsigned SAMPLE_WORDS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [63:0] word,
    output logic [5:0]  code,
    output logic        done,
    output logic        good
);

  localparam int unsigned HALF = SAMPLE_WORDS * 32;

  typedef enum logic [2:0] {CAL_IDLE, CAL_SETTLE, CAL_SAMPLE, CAL_DECIDE} cal_state_t;
  typedef enum logic [1:0] {PHASE_TRIAL, PHASE_FOUND, PHASE_NEIGHBOUR} cal_phase_t;

  cal_state_t  cal_state;
  cal_phase_t  phase;
  logic [5:0]  result;
  logic [2:0]  bit_index;
  logic [7:0]  wait_count;
  logic [11:0] ones;
  logic [11:0] ones_found;
  logic [6:0]  word_ones;
  logic        decision;
  logic        found_decision;
  logic        extended;

  function automatic logic [11:0] distance(logic [11:0] count);
    return (count > 12'(HALF)) ? count - 12'(HALF) : 12'(HALF) - count;
  endfunction

  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 64; i++) word_ones = word_ones + {6'd0, word[i]};
  end

  // a majority of ones means the zero input lies above the threshold, so the trim rises
  assign decision = ones > 12'(HALF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_state  <= CAL_IDLE;
      phase      <= PHASE_TRIAL;
      code       <= 6'd32;
      result     <= '0;
      bit_index  <= '0;
      wait_count <= '0;
      ones       <= '0;
      ones_found <= '0;
      found_decision <= 1'b0;
      extended       <= 1'b0;
      done       <= 1'b0;
      good       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        cal_state <= CAL_IDLE;
      end else begin
        case (cal_state)
          CAL_IDLE: if (start) begin
            cal_state  <= CAL_SETTLE;
            phase      <= PHASE_TRIAL;
            result     <= '0;
            bit_index  <= 3'd5;
            code       <= 6'd32;
            good       <= 1'b0;
            wait_count <= 8'(FIRST_SETTLE_WORDS - 1);
          end

          CAL_SETTLE: if (wait_count == '0) begin
            cal_state  <= CAL_SAMPLE;
            ones       <= '0;
            wait_count <= 8'(SAMPLE_WORDS - 1);
          end else begin
            wait_count <= wait_count - 8'd1;
          end

          CAL_SAMPLE: begin
            ones <= ones + {5'd0, word_ones};
            if (wait_count == '0) cal_state <= CAL_DECIDE;
            else wait_count <= wait_count - 8'd1;
          end

          // successive approximation, then the flip at the found code
          CAL_DECIDE: begin
            cal_state  <= CAL_SETTLE;
            wait_count <= 8'(SETTLE_WORDS - 1);
            case (phase)
              PHASE_TRIAL: begin
                if (bit_index == '0) begin
                  phase <= PHASE_FOUND;
                  code  <= decision ? code : result;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  code      <= (decision ? code : result) | (6'd1 << (bit_index - 3'd1));
                end
                if (decision) result <= code;
              end
              // noise can put the found code on either side, so the flip is looked
              // for toward whichever neighbour its own decision points to
              PHASE_FOUND: begin
                ones_found     <= ones;
                found_decision <= decision;
                extended       <= 1'b0;
                if (decision ? result == 6'd63 : result == 6'd0) begin
                  cal_state <= CAL_IDLE;
                  code      <= 6'd32;
                  done      <= 1'b1;
                end else begin
                  phase <= PHASE_NEIGHBOUR;
                  code  <= decision ? result + 6'd1 : result - 6'd1;
                end
              end
              // a neighbour that sits on the threshold can read either way, so one
              // more code in the same direction is tried before the search fails
              default: begin
                if (decision == found_decision && !extended
                    && (found_decision ? code != 6'd63 : code != 6'd0)) begin
                  extended   <= 1'b1;
                  result     <= code;
                  ones_found <= ones;
                  code       <= found_decision ? code + 6'd1 : code - 6'd1;
                end else if (decision == found_decision) begin
                  cal_state <= CAL_IDLE;
                  done      <= 1'b1;
                  code      <= 6'd32;
                end else begin
                  cal_state <= CAL_IDLE;
                  done      <= 1'b1;
                  good      <= 1'b1;
                  code      <= (distance(ones_found) <= distance(ones)) ? result : code;
                end
              end
            endcase
          end

          default: cal_state <= CAL_IDLE;
        endcase
      end
    end
  end

endmodule
