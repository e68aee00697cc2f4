`timescale 1ps/1fs

module front_end #(parameter int HISTORY = 32) (
    input  logic                    tick,
    input  logic                    publish,
    input  logic                    cal_zero,
    input  real                     sample_ps,
    input  logic [HISTORY-1:0]      bits,
    input  logic [HISTORY*64-1:0]   edges,
    input  longint                  newest,
    output real                     sample_v,
    output real                     phase_ui,
    output logic                    sent
);
  import lane_params::*;

  localparam longint SPAN = longint'(HISTORY);
  localparam longint FIRST = longint'(CURSOR_FIRST);
  localparam longint LAST = longint'(CURSOR_FIRST) + longint'(CURSORS) - 1;

  real             sample_state = 0.0;
  real             phase_state = 0.0;
  logic            sent_state = 0;
  real             next_sample = 0.0;
  real             next_phase = 0.0;
  logic            next_sent = 0;
  longint unsigned random_state;
  bit              seeded = 0;

  assign sample_v = sample_state;
  assign phase_ui = phase_state;
  assign sent = sent_state;

  function automatic int slot(longint n);
    return int'(((n % SPAN) + SPAN) % SPAN);
  endfunction

  function automatic real edge_of(longint n);
    return $bitstoreal(edges[slot(n)*64 +: 64]);
  endfunction

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  always @(tick) if (loaded && newest >= 0) begin
    longint n;
    real    sum;
    real    position;
    real    fraction;
    real    first_v;
    real    second_v;
    real    value;
    int     point;
    int     index;

    if (!seeded) begin
      random_state = 64'hd1b54a32d192ed03 ^ longint'(noise_seed);
      seeded = 1;
    end

    // bit whose interval holds the latch clock, from the newest edge at the bit period
    n = newest - 1 - longint'($floor((edge_of(newest - 1) - sample_ps) / 100.0));
    if (n > newest - 1) n = newest - 1;
    while (n < newest - 1 && edge_of(n + 1) <= sample_ps) n++;
    while (n > newest - SPAN && edge_of(n) > sample_ps) n--;
    if (n - LAST <= newest - SPAN || n - FIRST > newest)
      $fatal(1, "front_end: the transmitter's history does not cover the sample at %0.1f ps", sample_ps);
    next_phase = (sample_ps - edge_of(n)) / (edge_of(n + 1) - edge_of(n));

    // cursor k at the phase, linear between the table's points, the last point of a
    // cursor joining the next cursor's first
    position = next_phase * cursor_phases;
    point = int'($floor(position));
    if (point >= cursor_phases) point = cursor_phases - 1;
    fraction = position - point;
    sum = 0.0;
    if (cal_zero !== 1'b1) begin
      index = slot(n - FIRST);
      for (int k = 0; k < CURSORS; k++) begin
        first_v = cursor_v[k * PHASES_MAX + point];
        if (point + 1 < cursor_phases) second_v = cursor_v[k * PHASES_MAX + point + 1];
        else if (k + 1 < CURSORS) second_v = cursor_v[(k + 1) * PHASES_MAX];
        else second_v = 0.0;
        value = first_v + fraction * (second_v - first_v);
        sum += bits[index] ? value : -value;
        index = index == 0 ? HISTORY - 1 : index - 1;
      end
      sum += ctle_offset_v;
    end
    if (noise_v_rms != 0) sum += noise_v_rms * gauss();
    next_sample = sum;
    next_sent = bits[slot(n)];
  end

  always @(publish) begin
    sample_state = next_sample;
    phase_state = next_phase;
    sent_state = next_sent;
  end

endmodule
