"""Case files of the logic bench, the plusargs they become, and the testbench's result lines."""
import re
from dataclasses import dataclass, field
from pathlib import Path

CAUSES = {
    0: "none", 1: "trim_a beyond range", 2: "trim_b beyond range", 3: "band search",
    4: "frequency pull", 5: "loop settling", 6: "alignment integrator", 7: "margin scan",
    8: "checker not clean", 9: "no word clock", 10: "overall time-out",
}
CODES = ("trim_a", "trim_b", "h1", "h1_sign", "band", "vi_gain", "quad", "delay")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")
RESULT_LINE = re.compile(r"tb (\w+) = (.+)\Z")

# figures every finished run of the testbench prints
REQUIRED = ("result", "trained", "train_fail", "fail_cause", "words_checked", "word_errors", "runts",
            "idle_code_changes", "idle_order_faults", "ring_max_ghz", "assertion_failures")


class CaseError(ValueError):
    pass


class ResultError(ValueError):
    pass


@dataclass
class Idle:
    state: str
    duration_ns: float
    delay_ns: float = 0.0


@dataclass
class Case:
    name: str
    base: Path
    runs: list
    expect_cause: int                       # 0: trained
    prbs: int = 0
    words: int = 0
    limit_us: float = 40.0
    overrides: list = field(default_factory=list)
    codes: dict = field(default_factory=dict)
    idles: list = field(default_factory=list)
    wake_ns: float = 500.0
    ref_phase_ps: float = 0.0
    pull_within_mhz: float = 0.0
    clk4_delay_ps: float = 0.0

    @property
    def unreachable_offset(self):
        return self.expect_cause in (1, 2)


def _number(word, where, integer=False):
    if not NUMBER.match(word):
        raise CaseError(f"{where}: {word!r} is not a number")
    value = float(word)
    if integer:
        if value != int(value):
            raise CaseError(f"{where}: {word!r} is not a whole number")
        return int(value)
    return value


def read_case(path):
    """Read one case file; any line that is not understood is an error."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case file")
    fields = {"overrides": [], "codes": {}, "idles": []}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, *words = line.split()
        if key == "base":
            if len(words) != 1 or "base" in fields:
                raise CaseError(f"{where}: base takes one file, once")
            fields["base"] = path.parent / words[0]
        elif key == "runs":
            if not words or "runs" in fields:
                raise CaseError(f"{where}: runs names at least one run, once")
            fields["runs"] = [word.rstrip(",") for word in words]
        elif key == "param":
            if len(words) not in (2, 3) or not NAME.match(words[0]):
                raise CaseError(f"{where}: param NAME [INDEX] VALUE")
            index = _number(words[1], where, integer=True) if len(words) == 3 else None
            _number(words[-1], where)
            fields["overrides"].append((words[0], index, words[-1]))
        elif key == "expect":
            if "expect_cause" in fields:
                raise CaseError(f"{where}: one expect line a case")
            if words == ["trained"]:
                fields["expect_cause"] = 0
            elif len(words) == 2 and words[0] == "fail":
                cause = _number(words[1], where, integer=True)
                if cause not in CAUSES or cause == 0:
                    raise CaseError(f"{where}: no fail_cause {cause}")
                fields["expect_cause"] = cause
            else:
                raise CaseError(f"{where}: expect trained, or expect fail CAUSE")
        elif key == "prbs":
            if len(words) != 1 or words[0] not in ("7", "31"):
                raise CaseError(f"{where}: prbs 7 or prbs 31")
            fields["prbs"] = int(words[0])
        elif key in ("words", "limit_us", "wake_ns", "ref_phase_ps", "pull_within_mhz", "clk4_delay_ps"):
            if len(words) != 1:
                raise CaseError(f"{where}: {key} takes one number")
            value = _number(words[0], where, integer=(key == "words"))
            if value < 0 or (key in ("limit_us", "wake_ns") and value == 0):
                raise CaseError(f"{where}: {key} out of range")
            fields[key] = value
        elif key == "code":
            if len(words) != 3 or words[0] not in CODES:
                raise CaseError(f"{where}: code NAME MIN MAX, NAME one of {', '.join(CODES)}")
            low, high = (_number(word, where, integer=True) for word in words[1:])
            if low > high:
                raise CaseError(f"{where}: code range {low} to {high} is empty")
            fields["codes"][words[0]] = (low, high)
        elif key == "idle":
            if len(words) not in (2, 3) or not NAME.match(words[0]):
                raise CaseError(f"{where}: idle STATE DURATION_NS [DELAY_NS]")
            duration = _number(words[1], where)
            delay = _number(words[2], where) if len(words) == 3 else 0.0
            if duration <= 0 or delay < 0:
                raise CaseError(f"{where}: idle needs a positive duration")
            if any((idle.state == "trained") == (words[0] == "trained") for idle in fields["idles"]):
                raise CaseError(f"{where}: at most one idle after training and one at a state")
            if words[0] == "trained" and delay:
                raise CaseError(f"{where}: an idle after training takes no delay")
            fields["idles"].append(Idle(words[0], duration, delay))
        else:
            raise CaseError(f"{where}: unknown keyword {key!r}")

    for needed in ("base", "runs", "expect_cause"):
        if needed not in fields:
            raise CaseError(f"{path.name}: no {needed.split('_')[0]} line")
    if not fields["base"].is_file():
        raise CaseError(f"{path.name}: base file {fields['base'].name} is missing")
    if fields["expect_cause"] == 0:
        if not fields.get("prbs"):
            raise CaseError(f"{path.name}: a case that trains names its prbs")
        fields.setdefault("words", 256)
        if fields["words"] < 1:
            raise CaseError(f"{path.name}: a case that trains checks at least one word")
    elif fields["idles"] and any(idle.state == "trained" for idle in fields["idles"]):
        raise CaseError(f"{path.name}: a failing case has no idle after training")
    return Case(name=path.stem, **fields)


def _key(line):
    words = line.split("#", 1)[0].split()
    if not words:
        return None
    if len(words) == 3:
        return words[0], int(words[1])
    return words[0], None


def merged_params(case):
    """The base parameters with the case's overrides in place; a new name is appended."""
    pending = {(name, index): value for name, index, value in case.overrides}
    lines = []
    for line in case.base.read_text().splitlines():
        key = _key(line)
        if key in pending:
            name, index = key
            value = pending.pop(key)
            line = f"{name} {value}" if index is None else f"{name} {index} {value}"
            line += "  # case override"
        lines.append(line)
    if pending:
        lines.append(f"# added by case {case.name}")
        for (name, index), value in pending.items():
            lines.append(f"{name} {value}" if index is None else f"{name} {index} {value}")
    return "\n".join(lines) + "\n"


def param_value(text, name):
    """The value of a plain parameter in a parameter file's text, or None."""
    found = None
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == name:
            found = float(words[1])
    return found


def plusargs(case, params_file, states, params_text=""):
    """Plusargs of one run; states maps a sequencer state name to its number."""
    ppm = param_value(params_text, "tx_ppm") or 0.0
    args = [f"+params={params_file}", f"+expect_cause={case.expect_cause}",
            f"+limit_ns={case.limit_us * 1000:.0f}", f"+ref_phase_ps={case.ref_phase_ps:g}",
            f"+wake_limit_ns={case.wake_ns:g}", f"+bit_rate_hz={1e10 * (1 + ppm * 1e-6):.1f}"]
    if case.clk4_delay_ps:
        args.append(f"+clk4_delay_ps={case.clk4_delay_ps:g}")
    if case.expect_cause == 0:
        args += [f"+prbs={case.prbs}", f"+words={case.words}"]
    if case.pull_within_mhz:
        args.append(f"+pull_within_mhz={case.pull_within_mhz:g}")
    for name, (low, high) in case.codes.items():
        args += [f"+{name}_min={low}", f"+{name}_max={high}"]
    for idle in case.idles:
        if idle.state == "trained":
            args.append(f"+trained_idle_ns={idle.duration_ns:g}")
        elif idle.state in states:
            args += [f"+idle_state={states[idle.state]}", f"+idle_ns={idle.duration_ns:g}",
                     f"+idle_delay_ns={idle.delay_ns:g}"]
        else:
            raise CaseError(f"{case.name}: no sequencer state {idle.state!r}")
    return args


def parse_result(text):
    """Figures and misses of one run; a missing or garbled result fails."""
    figures, misses = {}, []
    for line in text.splitlines():
        if not line.startswith("tb "):
            continue
        match = RESULT_LINE.match(line.rstrip())
        if not match:
            raise ResultError(f"garbled result line {line!r}")
        name, value = match.groups()
        if name == "miss":
            misses.append(value)
            continue
        if name in figures:
            raise ResultError(f"{name} printed twice")
        if name == "result":
            if value not in ("pass", "fail"):
                raise ResultError(f"result {value!r} is neither pass nor fail")
            figures[name] = value
            continue
        if not NUMBER.match(value):
            raise ResultError(f"{name} = {value!r} is not a number")
        figures[name] = float(value)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ResultError(f"no {', '.join(missing)} in the testbench output")
    if figures["result"] == "fail" and not misses:
        raise ResultError("a failed run names no miss")
    if figures["result"] == "pass" and misses:
        raise ResultError("a passed run lists a miss")
    return figures, misses


def read_states(package_text):
    """Sequencer state names and numbers from the rtl package's state enum."""
    match = re.search(r"typedef\s+enum\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*\{([^}]*)\}\s*(\w*state\w*)\s*;",
                      package_text)
    if not match:
        raise CaseError("no sequencer state enum in the rtl package")
    states, number = {}, -1
    for item in match.group(2).split(","):
        item = re.sub(r"//.*", "", item).strip()
        if not item:
            continue
        name, _, value = (part.strip() for part in item.partition("="))
        if value:
            literal = re.fullmatch(r"(?:\d+'[dD])?(\d+)|\d+'[hH]([0-9a-fA-F]+)|\d+'[bB]([01_]+)", value)
            if not literal:
                raise CaseError(f"state {name} = {value} is not a literal")
            decimal, hexadecimal, binary = literal.groups()
            number = int(decimal) if decimal else int(hexadecimal, 16) if hexadecimal else int(binary.replace("_", ""), 2)
        else:
            number += 1
        states[name] = number
    return states
