`timescale 1ps/1fs

module transmitter #(parameter int HISTORY = 32, parameter real LEAD_PS = 600.0) (
    input  logic                    tick,
    output logic [HISTORY-1:0]      bits,
    output logic [HISTORY*64-1:0]   edges,
    output longint                  newest
);
  import lane_params::*;

  logic [30:0]     prbs;
  longint          next = 0;
  longint unsigned random_state;
  real             unit_ps;

  function automatic int slot(longint n);
    return int'(((n % HISTORY) + HISTORY) % HISTORY);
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

  function automatic logic next_bit();
    logic b;
    b = tx_prbs == 7 ? prbs[6] ^ prbs[5] : prbs[30] ^ prbs[27];
    prbs = {prbs[29:0], b};
    return b;
  endfunction

  initial begin
    bits = '0;
    edges = '0;
    newest = -1;
    wait (loaded);
    unit_ps = 100.0 * (1.0 + tx_ppm * 1e-6);
    prbs = tx_prbs == 7 ? 31'(tx_seed & 8'h7f) : 31'(tx_seed);
    if (prbs == 0) $fatal(1, "transmitter: tx_seed leaves the PRBS%0d register at zero", tx_prbs);
    random_state = 64'h9e3779b97f4a7c15 ^ longint'(tx_rj_seed);
    for (longint n = -HISTORY; n < 0; n++) edges[slot(n)*64 +: 64] = $realtobits(tx_start_ps + n * unit_ps);
  end

  // bits run ahead of the ring by the lead and the jitter's reach; after a stop longer
  // than the history the PRBS goes on from its state, so the stream stays one sequence
  always @(tick) begin
    longint last;
    longint target;
    real lead_ps;
    lead_ps = LEAD_PS + 0.5 * tx_sj_uipp * unit_ps + 6.0 * tx_rj_ps;
    target = longint'($floor(($realtime + lead_ps - tx_start_ps) / unit_ps));
    last = next - 1;
    if (target - last > HISTORY) last = target - HISTORY;
    for (longint n = last + 1; n <= target; n++) begin
      bits[slot(n)] <= next_bit();
      edges[slot(n)*64 +: 64] <= $realtobits(edge_time(n));
    end
    if (target > next - 1) begin
      next = target + 1;
      newest <= target;
    end
  end

endmodule
