`timescale 1ps/1fs

module rx_prbs_checker #(
    parameter int unsigned ORDER = 7,
    parameter int unsigned TAP = 6,
    parameter int unsigned LOCK_WORDS = 4,
    parameter int unsigned UNLOCK_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        clear,
    output logic [6:0]  word_errors,
    output logic        locked,
    output logic [15:0] error_count
);

  logic [ORDER-1:0]    history;
  logic [ORDER+63:0]   stream;
  logic [63:0]         flags;
  logic [6:0]          flag_count;
  logic [6:0]          errors;
  logic [2:0]          run;

  // self-synchronising check: each bit against the two taps it was made from
  assign stream = {word, history};

  always_comb begin
    for (int i = 0; i < 64; i++)
      flags[i] = stream[ORDER+i] ^ stream[ORDER+i-TAP] ^ stream[i];
    flag_count = '0;
    for (int i = 0; i < 64; i++)
      flag_count = flag_count + {6'd0, flags[i]};
  end

  // an all-zero word passes the parity check, so a stuck input counts as all errors
  assign errors = (word == '0) ? 7'd64 : flag_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      word_errors <= '0;
      locked      <= 1'b0;
      run         <= '0;
      error_count <= '0;
    end else begin
      history     <= word[63-:ORDER];
      word_errors <= errors;

      // lock after clean words in a row, lose it after errored words in a row
      if (locked == (errors != '0)) begin
        if (run == 3'(locked ? UNLOCK_WORDS - 1 : LOCK_WORDS - 1)) begin
          locked <= !locked;
          run    <= '0;
        end else begin
          run <= run + 3'd1;
        end
      end else begin
        run <= '0;
      end

      if (clear)
        error_count <= '0;
      else if (locked && error_count != 16'hffff)
        error_count <= (error_count > 16'hffff - {9'd0, errors}) ? 16'hffff
                                                                 : error_count + {9'd0, errors};
    end
  end

endmodule
