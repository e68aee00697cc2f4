`timescale 1ps/1fs

module rx_band_search #(
    // frequency ratio between neighbouring bands, 14 fractional bits (1.0058)
    parameter int unsigned BAND_RATIO = 16479,
    parameter int unsigned TARGET = 512,
    parameter int unsigned BOUND = 573
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    output logic [6:0]  band,
    output logic        count_request,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic [11:0] band_count,
    output logic        done,
    output logic        good
);

  typedef logic [128*16-1:0] gain_table_t;

  function automatic gain_table_t band_gains(int unsigned ratio);
    gain_table_t table_out;
    logic [31:0] value;
    value = 32'd16384;
    for (int b = 0; b < 128; b++) begin
      table_out[16*b +: 16] = value[15:0];
      value = (value * ratio + 32'd8192) >> 14;
      if (value > 32'hffff) value = 32'hffff;
    end
    return table_out;
  endfunction

  localparam gain_table_t GAINS = band_gains(BAND_RATIO);

  typedef enum logic [2:0] {
    BAND_IDLE, BAND_COUNT, BAND_WAIT, BAND_PREDICT, BAND_NEXT, BAND_FINISH
  } band_state_t;

  band_state_t band_state;
  logic [11:0] low_count;
  logic [11:0] high_count;
  logic [7:0]  low;
  logic [7:0]  high;
  logic        high_counted;
  logic [11:0] reference_count;
  logic [27:0] threshold;
  logic [7:0]  predicted_band;
  logic [7:0]  search_low;
  logic [7:0]  search_high;
  logic        search_bound;
  logic [3:0]  counts;
  logic [6:0]  middle;
  logic [27:0] product;
  logic [15:0] band_gain;
  logic [7:0]  reach;
  logic [7:0]  trial_low;
  logic [7:0]  trial_high;

  // predicted count of a band, scaled by the gain of the band counted last
  assign middle    = 7'((search_low + search_high) >> 1);
  assign product   = {16'd0, reference_count} * {12'd0, GAINS[16*middle +: 16]};
  assign band_gain = GAINS[16*band +: 16];

  // the first two trials go where the table points. Later ones may leave at most
  // reach bands on either side, so that halving the rest fits the nine counts unless
  // both predictions missed by far; the ninth count ends the search in any case.
  assign reach      = (counts <= 4'd2) ? 8'd128 : 8'd1 << (4'd8 - counts);
  assign trial_low  = (high > low + reach) ? high - reach : low + 8'd1;
  assign trial_high = (low + reach < high) ? low + reach : high - 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_state      <= BAND_IDLE;
      band            <= '0;
      count_request   <= 1'b0;
      band_count      <= '0;
      done            <= 1'b0;
      good            <= 1'b0;
      low_count       <= '0;
      high_count      <= '0;
      low             <= '0;
      high            <= '0;
      high_counted    <= 1'b0;
      reference_count <= '0;
      threshold       <= '0;
      predicted_band  <= '0;
      search_low      <= '0;
      search_high     <= '0;
      search_bound    <= 1'b0;
      counts          <= '0;
    end else begin
      done          <= 1'b0;
      count_request <= 1'b0;
      if (abort) begin
        band_state <= BAND_IDLE;
      end else begin
        case (band_state)
          BAND_IDLE: if (start) begin
            band_state   <= BAND_COUNT;
            band         <= '0;
            good         <= 1'b0;
            counts       <= '0;
            high_counted <= 1'b0;
          end

          BAND_COUNT: begin
            band_state    <= BAND_WAIT;
            count_request <= 1'b1;
            counts        <= counts + 4'd1;
          end

          // every count sets the reference of the next prediction
          BAND_WAIT: if (count_done) begin
            reference_count <= count;
            threshold       <= {2'd0, 10'(TARGET - 1)} * {12'd0, band_gain};
            search_low      <= '0;
            search_high     <= 8'd128;
            if (counts == 4'd1) begin
              low       <= '0;
              low_count <= count;
              if (count >= 12'(TARGET)) begin
                band_state <= BAND_FINISH;
              end else begin
                band_state   <= BAND_PREDICT;
                search_bound <= 1'b1;
                threshold    <= 28'(BOUND) << 14;
              end
            end else begin
              band_state   <= BAND_PREDICT;
              search_bound <= 1'b0;
              if (count <= 12'(TARGET)) begin
                low       <= {1'b0, band};
                low_count <= count;
              end else begin
                high         <= {1'b0, band};
                high_count   <= count;
                high_counted <= 1'b1;
              end
            end
          end

          // table searches for the first band predicted beyond the rate bound (from
          // band 0 only) and then the first predicted to reach the target
          BAND_PREDICT: begin
            if (search_low == search_high) begin
              if (search_bound) begin
                high         <= search_low;
                search_bound <= 1'b0;
                search_low   <= '0;
                search_high  <= 8'd128;
                threshold    <= 28'(TARGET - 1) << 14;
              end else begin
                predicted_band <= search_low;
                band_state     <= BAND_NEXT;
              end
            end else if (product > threshold) begin
              search_high <= {1'b0, middle};
            end else begin
              search_low <= {1'b0, middle} + 8'd1;
            end
          end

          BAND_NEXT: begin
            if (low_count == 12'(TARGET) || high - low <= 8'd1 || counts == 4'd9) begin
              band_state <= BAND_FINISH;
            end else begin
              band_state <= BAND_COUNT;
              band       <= 7'((predicted_band < trial_low) ? trial_low
                             : (predicted_band > trial_high) ? trial_high : predicted_band);
            end
          end

          // keep the nearer of the two bracketing bands
          BAND_FINISH: begin
            band_state <= BAND_IDLE;
            done       <= 1'b1;
            if (low_count == 12'(TARGET)) begin
              good       <= 1'b1;
              band       <= low[6:0];
              band_count <= low_count;
            end else if (counts == 4'd1 || !high_counted) begin
              good <= 1'b0;
              band <= low[6:0];
            end else begin
              good <= 1'b1;
              if (high_count - 12'(TARGET) < 12'(TARGET) - low_count) begin
                band       <= high[6:0];
                band_count <= high_count;
              end else begin
                band       <= low[6:0];
                band_count <= low_count;
              end
            end
          end

          default: band_state <= BAND_IDLE;
        endcase
      end
    end
  end

endmodule
