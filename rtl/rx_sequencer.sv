`timescale 1ps/1fs

module rx_sequencer #(
    parameter int unsigned BAND_RATIO = 16479,
    parameter int unsigned PULL_GAIN = 16,
    parameter int unsigned QUADRANT_CODES = 20,
    // operating gain code for each quarter of the band range
    parameter logic [7:0]  GAIN_TABLE = {2'd2, 2'd1, 2'd1, 2'd0},
    parameter int unsigned SETTLE_WORDS = 64,
    parameter int unsigned GAIN_STEP_WORDS = 32,
    parameter int unsigned LOCK_WAIT_WORDS = 64,
    parameter int unsigned RELOCK_WORDS = 32,
    parameter int unsigned CLEAN_WORDS = 4,
    parameter int unsigned CLEAN_WAIT_WORDS = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               idle_request,
    input  logic               ref_failed,
    input  logic [3:0]         ref_cause,
    input  logic [63:0]        pair,
    input  logic               align,
    input  logic [6:0]        errors7,
    input  logic [6:0]        errors31,
    input  logic               locked7,
    input  logic               locked31,
    // register overrides
    input  logic               write_trim,
    input  logic               write_h1,
    input  logic               write_band,
    input  logic               write_phase,
    /* verilator lint_off UNUSEDSIGNAL */
    // spare bits of the code registers
    input  logic [15:0]        write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    // frequency link
    output logic               link_start,
    output logic [1:0]         link_command,
    output logic               link_long_window,
    output logic [7:0]         link_pulse_length,
    output logic               link_pulse_up,
    input  logic               link_done,
    input  logic [11:0]        link_count,
    input  logic               link_busy,
    // lane controls
    output logic [5:0]         trim_a,
    output logic [5:0]         trim_b,
    output logic [5:0]         h1,
    output logic               h1_sign,
    output logic               cal_zero,
    output logic               cal_a,
    output logic               cal_b,
    output logic [6:0]         band,
    output logic               vi_enable,
    output logic [1:0]         vi_gain,
    output logic               preset,
    output logic [1:0]         quad,
    output logic [4:0]         delay,
    // status
    output rx_pkg::seq_state_t state,
    output logic               idle_acknowledge,
    output logic               trained,
    output logic               locked,
    output logic               failed,
    output logic [3:0]         cause,
    output logic               use_prbs31,
    output logic [6:0]         delay_span,
    output logic [6:0]         h1_span,
    output logic signed [15:0] net_pump,
    output logic [11:0]        band_count,
    output logic [11:0]        pull_count
);

  import rx_pkg::*;

  logic               idle_sync;
  logic               failed_sync;
  logic               halt;
  logic               band_link_done;
  logic               pull_link_done;
  logic [11:0]        step_words;
  seq_state_t         state_last;
  logic [11:0]        step_limit;
  logic [3:0]         step_cause;
  logic [10:0]        timer;
  logic [1:0]         quadrant_tries;
  logic [2:0]         clean_run;
  logic               resume_trained;
  logic               resume_failed;
  logic [5:0]         trim_a_code;
  logic [5:0]         trim_b_code;
  logic [5:0]         h1_code;
  logic               h1_negative;
  logic [6:0]         band_code;
  logic [1:0]         quad_code;
  logic [4:0]         delay_code;
  logic [1:0]         gain_code;
  logic [6:0]         errors;
  logic               checker_locked;
  logic               any_locked;

  logic               offset_start;
  logic [5:0]         offset_code;
  logic               offset_done;
  logic               offset_good;
  logic               band_start;
  logic [6:0]         search_band;
  logic               band_request;
  logic [11:0]        search_count;
  logic               band_done;
  logic               band_good;
  logic               pull_start;
  logic               pull_request;
  logic [1:0]         pull_command;
  logic               pull_long_window;
  logic [7:0]         pull_length;
  logic               pull_up;
  logic signed [15:0] pull_net;
  logic [11:0]        pull_last;
  logic               pull_done;
  logic               pull_good;
  logic               align_start;
  logic [1:0]         align_quad;
  logic [4:0]         align_delay;
  logic               align_done;
  logic               align_good;
  logic               scan_start;
  logic               scan_threshold;
  logic [1:0]         scan_quad;
  logic [4:0]         scan_delay;
  logic signed [6:0]  scan_value;
  logic [6:0]         scan_span;
  logic               scan_done;
  logic               scan_good;

  rx_sync #(.WIDTH(2)) flops (
    .clk(clk), .rst_n(rst_n), .in({idle_request, ref_failed}), .out({idle_sync, failed_sync})
  );

  assign halt           = state == SEQ_IDLE || state == SEQ_FAIL;
  assign band_link_done = link_done && state == SEQ_BAND;
  assign pull_link_done = link_done && state == SEQ_PULL;

  rx_offset_cal offset_cal (
    .clk(clk), .rst_n(rst_n), .start(offset_start), .abort(halt), .word(pair),
    .code(offset_code), .done(offset_done), .good(offset_good)
  );

  rx_band_search #(
    .BAND_RATIO(BAND_RATIO), .TARGET(BAND_TARGET), .BOUND(BAND_BOUND)
  ) band_search (
    .clk(clk), .rst_n(rst_n), .start(band_start), .abort(halt), .band(search_band),
    .count_request(band_request), .count_done(band_link_done),
    .count(link_count), .band_count(search_count), .done(band_done), .good(band_good)
  );

  rx_freq_pull #(.PULL_GAIN(PULL_GAIN), .TARGET(PULL_TARGET)) freq_pull (
    .clk(clk), .rst_n(rst_n), .start(pull_start), .abort(halt), .first_count(band_count),
    .command_request(pull_request), .command(pull_command), .long_window(pull_long_window),
    .pulse_length(pull_length), .pulse_up(pull_up),
    .command_done(pull_link_done), .count(link_count),
    .net_pump(pull_net), .last_count(pull_last), .done(pull_done), .good(pull_good)
  );

  rx_align #(.QUADRANT_CODES(QUADRANT_CODES)) align_loop (
    .clk(clk), .rst_n(rst_n), .start(align_start), .abort(halt), .align(align),
    .start_quad(quad_code), .start_delay(delay_code), .quad(align_quad), .delay(align_delay),
    .done(align_done), .good(align_good)
  );

  rx_margin_scan #(.QUADRANT_CODES(QUADRANT_CODES)) margin_scan (
    .clk(clk), .rst_n(rst_n), .start(scan_start), .abort(halt),
    .threshold_sweep(scan_threshold), .start_quad(quad_code), .start_delay(delay_code),
    .word_errors(errors), .quad(scan_quad), .delay(scan_delay), .threshold(scan_value),
    .span(scan_span), .done(scan_done), .good(scan_good)
  );

  // frequency link shared by the band search and the pull
  assign link_start        = band_request || pull_request;
  assign link_command      = (state == SEQ_PULL) ? pull_command : 2'd0;
  assign link_long_window  = (state == SEQ_PULL) && pull_long_window;
  assign link_pulse_length = pull_length;
  assign link_pulse_up     = pull_up;

  // the checker that locked serves the scan and the clean check
  assign errors         = use_prbs31 ? errors31 : errors7;
  assign checker_locked = use_prbs31 ? locked31 : locked7;
  assign any_locked     = locked7 || locked31;

  // lane controls follow the step that owns them
  assign trim_a    = (state == SEQ_OFFSET_A) ? offset_code : trim_a_code;
  assign trim_b    = (state == SEQ_OFFSET_B) ? offset_code : trim_b_code;
  assign band      = (state == SEQ_BAND) ? search_band : band_code;
  assign quad      = (state == SEQ_ALIGN) ? align_quad
                   : (state == SEQ_SCAN_DELAY) ? scan_quad : quad_code;
  assign delay     = (state == SEQ_ALIGN) ? align_delay
                   : (state == SEQ_SCAN_DELAY) ? scan_delay : delay_code;
  assign h1        = (state == SEQ_SCAN_H1) ? 6'(scan_value[6] ? -scan_value : scan_value) : h1_code;
  assign h1_sign   = (state == SEQ_SCAN_H1) ? scan_value[6] : h1_negative;
  assign vi_gain   = gain_code;

  // status toward ref_clk comes from flops, because a decode of the state register
  // can glitch while it changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trained          <= 1'b0;
      locked           <= 1'b0;
      failed           <= 1'b0;
      idle_acknowledge <= 1'b0;
    end else begin
      trained          <= state == SEQ_TRAINED;
      locked           <= checker_locked && (state == SEQ_TRAINED || state == SEQ_CLEAN);
      failed           <= state == SEQ_FAIL;
      idle_acknowledge <= state == SEQ_IDLE;
    end
  end

  // step time-outs
  always_comb begin
    case (state)
      SEQ_OFFSET_A:   begin step_limit = 12'd256;  step_cause = CAUSE_TRIM_A; end
      SEQ_OFFSET_B:   begin step_limit = 12'd256;  step_cause = CAUSE_TRIM_B; end
      SEQ_BAND:       begin step_limit = 12'd1024; step_cause = CAUSE_BAND;   end
      SEQ_PULL:       begin step_limit = 12'd1536; step_cause = CAUSE_PULL;   end
      SEQ_SETTLE:     begin step_limit = 12'd512;  step_cause = CAUSE_SETTLE; end
      SEQ_WAKE:       begin step_limit = 12'd256;  step_cause = CAUSE_SETTLE; end
      SEQ_ALIGN:      begin step_limit = 12'd512;  step_cause = CAUSE_ALIGN;  end
      SEQ_SCAN_DELAY: begin step_limit = 12'd1024; step_cause = CAUSE_SCAN;   end
      SEQ_SCAN_H1:    begin step_limit = 12'd1024; step_cause = CAUSE_SCAN;   end
      SEQ_CLEAN:      begin step_limit = 12'(CLEAN_WAIT_WORDS); step_cause = CAUSE_CLEAN; end
      default:        begin step_limit = 12'hfff;  step_cause = CAUSE_NONE;   end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= SEQ_START;
      state_last     <= SEQ_START;
      step_words     <= '0;
      timer          <= '0;
      quadrant_tries <= '0;
      clean_run      <= '0;
      resume_trained <= 1'b0;
      resume_failed  <= 1'b0;
      cause          <= CAUSE_NONE;
      trim_a_code    <= 6'd32;
      trim_b_code    <= 6'd32;
      h1_code        <= '0;
      h1_negative    <= 1'b0;
      band_code      <= '0;
      quad_code      <= 2'd1;
      delay_code     <= '0;
      gain_code      <= 2'd3;
      cal_zero       <= 1'b1;
      cal_a          <= 1'b0;
      cal_b          <= 1'b0;
      vi_enable      <= 1'b0;
      preset         <= 1'b1;
      use_prbs31     <= 1'b0;
      delay_span     <= '0;
      h1_span        <= '0;
      net_pump       <= '0;
      band_count     <= '0;
      pull_count     <= '0;
      offset_start   <= 1'b0;
      band_start     <= 1'b0;
      pull_start     <= 1'b0;
      align_start    <= 1'b0;
      scan_start     <= 1'b0;
      scan_threshold <= 1'b0;
    end else begin
      offset_start <= 1'b0;
      band_start   <= 1'b0;
      pull_start   <= 1'b0;
      align_start  <= 1'b0;
      scan_start   <= 1'b0;
      timer        <= timer + 11'd1;
      state_last   <= state;
      step_words   <= (state != state_last) ? 12'd0 : step_words + 12'd1;

      // register overrides
      if (write_trim) begin
        trim_a_code <= write_data[5:0];
        trim_b_code <= write_data[13:8];
      end
      if (write_h1) begin
        h1_code     <= write_data[5:0];
        h1_negative <= write_data[8];
      end
      if (write_band) begin
        band_code <= write_data[6:0];
        gain_code <= write_data[9:8];
      end
      if (write_phase) begin
        delay_code <= write_data[4:0];
        quad_code  <= write_data[9:8];
      end

      if (failed_sync && state != SEQ_FAIL) begin
        // ref_clk watchdog or overall time-out
        state     <= SEQ_FAIL;
        cause     <= ref_cause;
        vi_enable <= 1'b0;
        cal_a     <= 1'b0;
        cal_b     <= 1'b0;
      end else if (idle_sync && state != SEQ_IDLE) begin
        // idle in any state holds the filter at once and keeps the codes
        state          <= SEQ_IDLE;
        resume_trained <= state == SEQ_TRAINED || state == SEQ_WAKE
                       || (state == SEQ_CLEAN && resume_trained);
        resume_failed  <= state == SEQ_FAIL;
        vi_enable      <= 1'b0;
        cal_a          <= 1'b0;
        cal_b          <= 1'b0;
      end else if (step_cause != CAUSE_NONE && step_words == step_limit) begin
        state     <= SEQ_FAIL;
        cause     <= step_cause;
        vi_enable <= 1'b0;
        cal_a     <= 1'b0;
        cal_b     <= 1'b0;
      end else begin
        case (state)
          SEQ_START: begin
            preset         <= 1'b1;
            vi_enable      <= 1'b0;
            gain_code      <= 2'd3;
            cal_zero       <= 1'b1;
            h1_code        <= '0;
            h1_negative    <= 1'b0;
            band_code      <= '0;
            quad_code      <= 2'd1;
            delay_code     <= '0;
            resume_trained <= 1'b0;
            if (!link_busy) begin
              state        <= SEQ_OFFSET_A;
              cal_a        <= 1'b1;
              offset_start <= 1'b1;
            end
          end

          SEQ_OFFSET_A: if (offset_done) begin
            cal_a <= 1'b0;
            if (offset_good) begin
              trim_a_code  <= offset_code;
              state        <= SEQ_OFFSET_B;
              cal_b        <= 1'b1;
              offset_start <= 1'b1;
            end else begin
              trim_a_code <= 6'd32;
              state       <= SEQ_FAIL;
              cause       <= CAUSE_TRIM_A;
            end
          end

          SEQ_OFFSET_B: if (offset_done) begin
            cal_b <= 1'b0;
            if (offset_good) begin
              trim_b_code <= offset_code;
              state       <= SEQ_BAND;
              cal_zero    <= 1'b0;
              band_start  <= 1'b1;
            end else begin
              trim_b_code <= 6'd32;
              state       <= SEQ_FAIL;
              cause       <= CAUSE_TRIM_B;
            end
          end

          SEQ_BAND: if (band_done) begin
            band_code <= search_band;
            if (band_good) begin
              band_count <= search_count;
              state      <= SEQ_PULL;
              preset     <= 1'b0;
              pull_start <= 1'b1;
            end else begin
              state <= SEQ_FAIL;
              cause <= CAUSE_BAND;
            end
          end

          SEQ_PULL: if (pull_done) begin
            net_pump   <= pull_net;
            pull_count <= pull_last;
            if (pull_good) begin
              state          <= SEQ_SETTLE;
              vi_enable      <= 1'b1;
              gain_code      <= 2'd3;
              timer          <= '0;
              quadrant_tries <= '0;
            end else begin
              state <= SEQ_FAIL;
              cause <= CAUSE_PULL;
            end
          end

          // acquisition at the highest gain, then the band's own code. A quadrant
          // that samples on the data edge keeps both checkers out of lock, so the
          // other quadrants are tried before the step fails.
          SEQ_SETTLE: begin
            if (timer == 11'(SETTLE_WORDS)) gain_code <= GAIN_TABLE[2*band_code[6:5] +: 2];
            if (timer > 11'(SETTLE_WORDS + GAIN_STEP_WORDS) && any_locked) begin
              use_prbs31  <= locked31 && !locked7;
              state       <= SEQ_ALIGN;
              align_start <= 1'b1;
            end else if (timer == 11'(SETTLE_WORDS + GAIN_STEP_WORDS + LOCK_WAIT_WORDS)) begin
              if (quadrant_tries == 2'd3) begin
                state <= SEQ_FAIL;
                cause <= CAUSE_SETTLE;
              end else begin
                quadrant_tries <= quadrant_tries + 2'd1;
                quad_code      <= quad_code + 2'd1;
                timer          <= 11'(SETTLE_WORDS + GAIN_STEP_WORDS);
              end
            end
          end

          SEQ_ALIGN: if (align_done) begin
            if (align_good) begin
              quad_code      <= align_quad;
              delay_code     <= align_delay;
              state          <= SEQ_SCAN_DELAY;
              scan_threshold <= 1'b0;
              scan_start     <= 1'b1;
            end else begin
              state <= SEQ_FAIL;
              cause <= CAUSE_ALIGN;
            end
          end

          SEQ_SCAN_DELAY: if (scan_done) begin
            if (scan_good) begin
              quad_code      <= scan_quad;
              delay_code     <= scan_delay;
              delay_span     <= scan_span;
              state          <= SEQ_SCAN_H1;
              scan_threshold <= 1'b1;
              scan_start     <= 1'b1;
            end else begin
              delay_span <= '0;
              state      <= SEQ_FAIL;
              cause      <= CAUSE_SCAN;
            end
          end

          SEQ_SCAN_H1: if (scan_done) begin
            h1_span <= scan_span;
            if (scan_good) begin
              h1_code     <= 6'(scan_value[6] ? -scan_value : scan_value);
              h1_negative <= scan_value[6];
              state       <= SEQ_CLEAN;
              clean_run   <= '0;
              timer       <= '0;
            end else begin
              state <= SEQ_FAIL;
              cause <= CAUSE_SCAN;
            end
          end

          SEQ_CLEAN: begin
            clean_run <= (errors == '0) ? clean_run + 3'd1 : 3'd0;
            if (errors == '0 && clean_run == 3'(CLEAN_WORDS - 1)) begin
              state          <= SEQ_TRAINED;
              resume_trained <= 1'b0;
            end
          end

          SEQ_IDLE: if (!idle_sync) begin
            if (resume_failed) begin
              state <= SEQ_FAIL;
            end else if (resume_trained) begin
              state     <= SEQ_WAKE;
              vi_enable <= 1'b1;
              gain_code <= 2'd3;
              timer     <= '0;
            end else begin
              state <= SEQ_START;
            end
          end

          // relock on the kept codes, then the clean check
          SEQ_WAKE: begin
            if (timer == 11'(RELOCK_WORDS)) gain_code <= GAIN_TABLE[2*band_code[6:5] +: 2];
            if (timer > 11'(RELOCK_WORDS) && checker_locked) begin
              state     <= SEQ_CLEAN;
              clean_run <= '0;
            end else if (timer == 11'(RELOCK_WORDS + LOCK_WAIT_WORDS)) begin
              state <= SEQ_FAIL;
              cause <= CAUSE_SETTLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
