#!/usr/bin/env python3
"""Insertion loss of the bench channel between 50 ohm ports, and its pulse check."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxlane import channel, spice  # noqa: E402

REPORTED = (("loss_1ghz_db", 1e9), ("loss_2p5ghz_db", 2.5e9), ("insertion_loss_db", 5e9), ("loss_10ghz_db", 10e9))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "work" / "channel")
    try:
        frequency, forward, reflected = channel.run_ac(folder / "ac")
        pulse = channel.pulse_check(folder / "pulse")
    except (spice.SimulationError, ValueError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1

    loss = channel.loss_db(forward)
    for name, hertz in REPORTED:
        print(f"{name} = {channel.at_frequency(frequency, loss, hertz):.4f}")
    print(f"dc_loss_db = {loss[0]:.4f}")

    # the ladder's own match, worst up to 5 GHz
    band = frequency <= 5e9
    print(f"return_loss_db = {channel.loss_db(reflected[band]).min():.3f}")

    print(f"pulse_peak_mv = {pulse['peak_simulated_mv']:.3f}")
    print(f"pulse_peak_time_ps = {pulse['peak_time_simulated_ps']:.2f}")
    print(f"pulse_peak_error_pct = {pulse['peak_error_pct']:.4f}")
    print(f"pulse_time_error_ps = {pulse['time_error_ps']:.4f}")
    print(f"pulse_rms_error_pct = {pulse['rms_error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
