#!/usr/bin/env python3
"""Closed-loop logic bench: rx_logic around lane_model for every case in tests/cases/logic, and the reset test.

The cases run in Verilator, because one build serves every case through plusargs and the nominal
case takes about 0.3 CPU s there against 37 CPU s in Icarus. The reset test stays in Icarus, as the
rtl's own make target builds it.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import logiccase  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
PACKAGE = ROOT / "rtl" / "rx_pkg.sv"
SEQUENCER_STATE = "dut.state"
COLD_START_CASE = "nominal_prbs7"
WORKERS = 2
# a hang guard only: every case ends on its own simulated-time limit long before this
HANG_SECONDS = 900


class BenchError(RuntimeError):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise BenchError(f"no {'rtl' if not rtl else 'model'} sources")
    packages = [path for path in rtl + model if re.search(r"(?m)^\s*package\s", path.read_text(errors="replace"))]
    return packages + [path for path in rtl + model if path not in packages] + [TESTBENCH]


def build(folder):
    """Verilate the testbench once; returns the command that runs it, or raises BenchError with the log's tail."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / "logic_tb"
    command = ["verilator", "--binary", "--timing", "-j", str(WORKERS), "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", f"-DSEQUENCER_STATE={SEQUENCER_STATE}", "-Mdir", str(folder / "obj"),
               "-o", "logic_tb", *map(str, sources())]
    log = folder / "build.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode or not binary.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise BenchError("the testbench did not build: " + " / ".join(tail))
    # Verilator stops at the first $error, while the model counts its assertions and runs on
    return [str(binary), "+verilator+error+limit+1000000"]


def run_case(runner, case, states, folder):
    """(passed, figures, misses) of one case; a case that cannot run fails with its reason."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = folder / "case.params"
        text = logiccase.merged_params(case)
        params.write_text(text)
        args = logiccase.plusargs(case, params, states, text)
    except (logiccase.CaseError, OSError) as error:
        return False, {}, [str(error)]
    log = folder / "run.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run([*runner, *args], stdout=stream, stderr=subprocess.STDOUT, cwd=folder,
                                  timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        return False, {}, [f"no end after {HANG_SECONDS} s"]
    text = log.read_text(errors="replace")
    try:
        figures, misses = logiccase.parse_result(text)
    except logiccase.ResultError as error:
        fatal = [line for line in text.splitlines() if re.search(r"fatal|error", line, re.I)][:2]
        return False, {}, [str(error)] + fatal + ([f"exit {done.returncode}"] if done.returncode else [])
    if done.returncode:
        misses.append(f"exit {done.returncode}")
    return figures["result"] == "pass" and not misses, figures, misses


def reset_test(folder):
    """reset_unknown_outputs of the rtl's Icarus reset test."""
    log = folder / "reset_test.log"
    folder.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["make", "--no-print-directory", "reset-test"], stdout=stream,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    return parse_reset(log.read_text(errors="replace"), done.returncode)


def parse_reset(text, returncode):
    found = re.findall(r"(?m)^reset_unknown_outputs = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} lines reset_unknown_outputs = N")
    count = int(found[0])
    # a test that counts unknown outputs may exit non-zero on them, but not without a count
    if returncode and count == 0:
        raise BenchError(f"the reset test exited {returncode} with no unknown output counted")
    return count


def summary(outcomes, cases):
    """Figures of the whole bench from {name: (passed, figures, misses)}."""
    failed = sorted(name for name, (passed, _, _) in outcomes.items() if not passed)
    unreachable = [case.name for case in cases.values() if case.unreachable_offset]
    flagged = int(bool(unreachable) and all(outcomes[name][0] for name in unreachable))
    return {"failed_cases": len(failed), "cases": len(outcomes), "unreachable_offset_flagged": flagged}, failed


def main():
    missing = [tool for tool in ("verilator", "iverilog", "vvp", "make") if not shutil.which(tool)]
    if missing:
        print(f"logic bench: {', '.join(missing)} not found", file=sys.stderr)
        return 2
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    files = sorted(CASES.glob("*.case"))
    if not files:
        print(f"logic bench: no case files in {CASES}", file=sys.stderr)
        return 2

    cases, outcomes = {}, {}
    for path in files:
        try:
            cases[path.stem] = logiccase.read_case(path)
        except logiccase.CaseError as error:
            outcomes[path.stem] = (False, {}, [str(error)])
    try:
        states = logiccase.read_states(PACKAGE.read_text()) if PACKAGE.is_file() else {}
        runner = build(folder / "build")
    except (BenchError, logiccase.CaseError) as error:
        runner = None
        for name in cases:
            outcomes[name] = (False, {}, [str(error)])

    if runner:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_case, runner, case, states, folder / name) for name, case in cases.items()}
            for name, future in futures.items():
                outcomes[name] = future.result()

    try:
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        unknown = None

    figures, failed = summary(outcomes, cases)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    cold = outcomes.get(COLD_START_CASE, (False, {}, []))[1].get("cold_start_us")
    if cold is not None:
        print(f"cold_start_us = {cold:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")
    for name in sorted(outcomes):
        passed, found, misses = outcomes[name]
        detail = "; ".join(misses)
        print(f"case {name}: {'pass' if passed else 'FAIL'}" + (f" ({detail})" if detail and not passed else ""))
    return 1 if unknown is None else 0


if __name__ == "__main__":
    sys.exit(main())
