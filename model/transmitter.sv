`timescale 1ps/1fs

module transmitter #(parameter int HISTORY = 32, parameter real LEAD_PS = 600.0) (
    input  logic                    publish,
    output logic [HISTORY-1:0]      bits,
    output logic [HISTORY*64-1:0]   edges,
    output longint                  newest
);
  import lane_params::*;

  localparam longint SPAN = longint'(HISTORY);

  logic [HISTORY-1:0]    history_bits = '0;
  logic [HISTORY*64-1:0] history_edges = '0;
  longint                last_sent = -1;
  logic [30:0]           prbs;
  longint unsigned       random_state;
  real                   unit_ps;
  bit                    started = 0;

  assign bits = history_bits;
  assign edges = history_edges;
  assign newest = last_sent;

  function automatic int slot(longint n);
    return int'(((n % SPAN) + SPAN) % SPAN);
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

  // edge of bit n at the latch inputs
  function automatic real edge_time(longint n);
    real time_ps;
    time_ps = tx_start_ps + n * unit_ps;
    if (tx_sj_uipp != 0)
      time_ps += 0.5 * tx_sj_uipp * unit_ps * $sin(6.283185307179586 * tx_sj_hz * n * unit_ps * 1e-12);
    if (tx_rj_ps != 0) time_ps += tx_rj_ps * gauss();
    return time_ps;
  endfunction

  // x^7 + x^6 + 1 or x^31 + x^28 + 1, prbs[0] the last bit sent
  function automatic logic next_bit();
    logic b;
    b = tx_prbs == 7 ? prbs[6] ^ prbs[5] : prbs[30] ^ prbs[27];
    prbs = {prbs[29:0], b};
    return b;
  endfunction

  // bits run ahead of the ring by the lead and the jitter's reach. after a stop longer
  // than the history the PRBS goes on from its state, so the stream stays one sequence
  always @(publish) if (loaded) begin
    longint first;
    longint target;
    real    lead_ps;

    if (!started) begin
      unit_ps = 100.0 * (1.0 + tx_ppm * 1e-6);
      prbs = tx_prbs == 7 ? 31'(tx_seed & 8'h7f) : 31'(tx_seed);
      if (prbs == 0) $fatal(1, "transmitter: tx_seed leaves the PRBS%0d register at zero", tx_prbs);
      random_state = 64'h9e3779b97f4a7c15 ^ longint'(tx_rj_seed);
      for (longint n = -SPAN; n < 0; n++) history_edges[slot(n)*64 +: 64] = $realtobits(tx_start_ps + n * unit_ps);
      started = 1;
    end

    lead_ps = LEAD_PS + 0.5 * tx_sj_uipp * unit_ps + 6.0 * tx_rj_ps;
    target = longint'($floor(($realtime + lead_ps - tx_start_ps) / unit_ps));
    first = last_sent + 1;
    if (target - first >= SPAN) first = target - SPAN + 1;
    for (longint n = first; n <= target; n++) begin
      history_bits[slot(n)] = next_bit();
      history_edges[slot(n)*64 +: 64] = $realtobits(edge_time(n));
    end
    if (target > last_sent) last_sent = target;
  end

endmodule
