"""Static sweep of the h1 DAC: python3 -m rxlane.dacsweep --corner tt [--corner slow ...]

Both latches are held in track on the DACs with equal trims, and each dc sweep reads their
input thresholds at one h1 code and sign. Half the difference of A and B is the h1 applied.
Operating points at codes 0 and 63, both signs and with the bias powered down give the
largest voltage between two terminals of any of its sg13_lv devices.
"""
import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rxlane import blocks, lanedeck, spice
from rxlane.context import Context
from rxlane.waveform import MeasureError

# the dac's ports as the dc bench of rxlane.blocks drives them
BENCH_NETS = {"code0": "h0", "code1": "h1", "code2": "h2", "code3": "h3", "code4": "h4", "code5": "h5",
              "sign": "hs0", "a_p": "thra_p", "a_n": "thra_n", "b_p": "thrb_p", "b_n": "thrb_n",
              "vbn": "vbn", "vcc": "vcc", "vdd": "vdd", "gnd": "0"}
STATES = ((0, 0, 0), (63, 0, 0), (63, 1, 0), (0, 0, 1))


def mos_devices(text, cell="h1_dac"):
    """(name, [drain, gate, source, bulk]) of every MOSFET in a netlisted cell."""
    start = text.find(f".subckt {cell} ")
    if start < 0:
        raise spice.SimulationError(f"no subcircuit {cell}")
    devices = []
    for line in text[start:text.index(".ends", start)].split("\n"):
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            if len(words) < 6:
                raise spice.SimulationError(f"unparsed device line {line!r}")
            devices.append((words[0], words[1:5]))
    if not devices:
        raise spice.SimulationError(f"{cell} holds no MOSFET")
    return devices


def largest_terminal_volts(devices, volts):
    """The largest voltage between two terminals of any device: (volts, device, net, net)."""
    worst = None
    for name, terminals in devices:
        for first, second in itertools.combinations(terminals, 2):
            if first not in volts or second not in volts:
                raise MeasureError(f"no voltage for {first if first not in volts else second} of {name}")
            value = abs(volts[first] - volts[second])
            if worst is None or value > worst[0]:
                worst = (value, name, first, second)
    if worst is None:
        raise MeasureError("no devices")
    return worst


def terminal_volts(context, devices, code, sign, power_down):
    """Largest terminal voltage of the dac's devices at one operating point."""
    nets = sorted({net for _, terminals in devices for net in terminals} - {"gnd"})
    probe = [f'echo "net_{net} = $&v({BENCH_NETS.get(net, "xh1." + net)})"' for net in nets]
    body = "\n".join([lanedeck.supplies(), f"xbias iref {'vdd' if power_down else 0} vbn vcc vdd 0 bias",
                      "vmid vmid 0 {vcc-0.15}", "vin_p fe_p vmid dc 0", "vin_n fe_n vmid dc 0",
                      blocks.LATCH_LOADS, blocks.dacs(h1=code, sign=sign), blocks.DAC_NODESET,
                      ".control", "op", *probe, ".endc"])
    log, _ = context.run(f"op_{code}_{sign}_{power_down}", "h1 dac operating point", body, klu=False)
    found = spice.values(log)
    volts = {net: found[f"net_{net}".lower()][-1] for net in nets if f"net_{net}".lower() in found}
    return largest_terminal_volts(devices, volts | {"gnd": 0.0})


def sweep(corner, folder):
    context = Context(corner, folder / corner)
    table = blocks.h1_sweep(context)
    devices = mos_devices(context.netlist.read_text())
    worst = max(terminal_volts(context, devices, *state) for state in STATES)
    print(f"{corner} largest lv terminal voltage {worst[0]:.3f} V at {worst[1]} ({worst[2]}, {worst[3]})")
    return table | {"lv_terminal_max_v": worst[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to run, once for each (tt by default)")
    parser.add_argument("--dir", help="run folder, build/work/h1_dac by default")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt"]
    folder = Path(args.dir).resolve() if args.dir else spice.ROOT / "build" / "work" / "h1_dac"
    failed = 0
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {corner: pool.submit(sweep, corner, folder) for corner in corners}
        for corner, future in futures.items():
            try:
                table = future.result()
            except (spice.SimulationError, MeasureError, ValueError) as error:
                print(f"{corner}: h1 sweep failed: {error}", file=sys.stderr)
                failed += 1
                continue
            for name, value in table.items():
                print(f"{corner} {name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
