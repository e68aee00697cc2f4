"""Phase loop arithmetic: detector, V/I, differential RC filter and ring.

Phase is counted in UI and the ring gain in Hz/V on ctl_p - ctl_n, so a UI of phase
error integrates one hertz of frequency error for one second. The V/I drives +i into
one filter half and -i into the other, so the differential control voltage is 2 i Z.
"""
import cmath
import math


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
        if value <= 0:
            raise ValueError(f"{name} must be above zero, not {value!r}")


def kpd_per_ui(kpd_v_per_rad):
    """Detector gain in V/UI from V/rad of the 10 GHz clock."""
    _positive(kpd_v_per_rad=kpd_v_per_rad)
    return kpd_v_per_rad * 2 * math.pi


def reach_hz(full_scale_a, resistance_ohm, kvco_hz_per_v):
    """Frequency step of the proportional path at full V/I current: 2 I_fs R K_VCO."""
    _positive(full_scale_a=full_scale_a, resistance_ohm=resistance_ohm, kvco_hz_per_v=kvco_hz_per_v)
    return 2 * full_scale_a * resistance_ohm * kvco_hz_per_v


def detector_pull_hz(kpd_v_per_ui, gm_a_per_v, resistance_ohm, kvco_hz_per_v):
    """Largest proportional pull the detector alone can make through a linear V/I.

    A sampling detector's output follows the sine of the phase error, so it peaks at
    Kpd / (2 pi) volts."""
    _positive(kpd_v_per_ui=kpd_v_per_ui, gm_a_per_v=gm_a_per_v)
    return reach_hz(gm_a_per_v * kpd_v_per_ui / (2 * math.pi), resistance_ohm, kvco_hz_per_v)


def loop_gain(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v):
    """K = 2 Kpd Gm K_VCO, in A/s: open loop K (1 + s R C1) / (s^2 C1)."""
    _positive(kpd_v_per_ui=kpd_v_per_ui, gm_a_per_v=gm_a_per_v, kvco_hz_per_v=kvco_hz_per_v)
    return 2 * kpd_v_per_ui * gm_a_per_v * kvco_hz_per_v


def natural_frequency_rad(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, c1_f):
    """wn = sqrt(K / C1)."""
    _positive(c1_f=c1_f)
    return math.sqrt(loop_gain(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v) / c1_f)


def damping(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f):
    """zeta = wn R C1 / 2."""
    _positive(resistance_ohm=resistance_ohm)
    wn = natural_frequency_rad(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, c1_f)
    return wn * resistance_ohm * c1_f / 2


def bandwidth_hz(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f=0.0):
    """-3 dB frequency of the closed loop's jitter transfer.

    Without C2 it is wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)). With C2 the
    third-order transfer is searched numerically."""
    wn = natural_frequency_rad(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, c1_f)
    zeta = damping(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f)
    if not isinstance(c2_f, (int, float)) or not math.isfinite(c2_f) or c2_f < 0:
        raise ValueError(f"c2_f must be zero or above, not {c2_f!r}")
    a = 1 + 2 * zeta ** 2
    second_order = wn * math.sqrt(a + math.sqrt(a ** 2 + 1))
    if c2_f == 0:
        return second_order / (2 * math.pi)

    def closed_loop(omega):
        forward = open_loop(omega, kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f)
        return abs(forward / (1 + forward))

    # the jitter peak lies near wn, so the -3 dB point is bracketed from a decade below it
    low, high = wn / 10, second_order * 100
    if closed_loop(high) > 1 / math.sqrt(2):
        raise ValueError("closed loop stays above -3 dB far beyond its natural frequency")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if closed_loop(middle) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) / (2 * math.pi)


def _series_capacitance(c1_f, c2_f):
    if not isinstance(c2_f, (int, float)) or isinstance(c2_f, bool) or not math.isfinite(c2_f) or c2_f < 0:
        raise ValueError(f"c2_f must be zero or above, not {c2_f!r}")
    return c1_f * c2_f / (c1_f + c2_f)


def lock_in_hz(kpd_v_per_ui, gm_a_per_v, resistance_ohm, kvco_hz_per_v, full_scale_a=None):
    """Lock-in range, 2 Kpd Gm R K_VCO with Kpd in V/rad: the largest frequency error that
    the proportional path pulls in without a slip. A V/I that runs into its full scale at
    the detector's peak pulls no further than its reach."""
    pull = detector_pull_hz(kpd_v_per_ui, gm_a_per_v, resistance_ohm, kvco_hz_per_v)
    if full_scale_a is None:
        return pull
    return min(pull, reach_hz(full_scale_a, resistance_ohm, kvco_hz_per_v))


def open_loop(omega, kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f=0.0):
    """Open-loop gain at omega (rad/s): 2 Kpd Gm K_VCO Z / s, Z of R in series with C1, C2 across both."""
    _positive(omega=omega, resistance_ohm=resistance_ohm, c1_f=c1_f)
    series = _series_capacitance(c1_f, c2_f)
    s = 1j * omega
    impedance = (1 + s * resistance_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * resistance_ohm * series))
    return loop_gain(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v) * impedance / s


def crossover_hz(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f=0.0):
    """Frequency at which the open-loop gain falls through one. Its magnitude falls
    monotonically, so the crossing is bisected on a log scale."""
    magnitude = lambda omega: abs(open_loop(omega, kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v,
                                            resistance_ohm, c1_f, c2_f))
    low, high = 1.0, 1e15
    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError("the open loop does not cross unity between 1 rad/s and 1e15 rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) / (2 * math.pi)


def path_phase_deg(table, frequency_hz):
    """Phase in degrees, at a frequency, of the path from the detector's output node through
    the V/I, read from a measured table of (Hz, degrees) pairs in rising frequency, on a log
    scale between its points. A frequency outside the table is refused, not extrapolated."""
    _positive(frequency_hz=frequency_hz)
    try:
        points = [(float(frequency), float(phase)) for frequency, phase in table]
    except (TypeError, ValueError):
        raise ValueError(f"the path's phase table is not (Hz, degrees) pairs: {table!r}") from None
    if len(points) < 2 or not all(map(math.isfinite, (value for point in points for value in point))):
        raise ValueError("the path's phase table needs at least two finite points")
    frequencies = [frequency for frequency, _ in points]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("the path's phase table must rise in frequency from above zero")
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        raise ValueError(f"{frequency_hz / 1e6:.4g} MHz lies outside the path's phase table "
                         f"({frequencies[0] / 1e6:.4g} to {frequencies[-1] / 1e6:.4g} MHz)")
    for (f_low, p_low), (f_high, p_high) in zip(points, points[1:]):
        if frequency_hz <= f_high:
            share = math.log(frequency_hz / f_low) / math.log(f_high / f_low)
            return p_low + share * (p_high - p_low)


def phase_margin_deg(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f=0.0):
    """180 degrees plus the open loop's phase at the crossover: atan(wc R C1) - atan(wc R Cs)."""
    omega = 2 * math.pi * crossover_hz(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f)
    phase = math.degrees(cmath.phase(open_loop(omega, kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v,
                                               resistance_ohm, c1_f, c2_f)))
    # the loop's phase lies between -270 and -90 degrees
    return 180 + (phase - 360 if phase > 0 else phase)


def filter_elements(low, high):
    """R, C1 and C2 of one filter half from its admittance at two frequencies, each a pair
    (Hz, siemens): Y = jwC2 + jwC1 / (1 + jwRC1). C2 is the value at which both points
    give the same C1, found by bisection."""
    points = []
    for frequency, admittance in (low, high):
        _positive(frequency=frequency)
        if not isinstance(admittance, complex) or not cmath.isfinite(admittance):
            raise ValueError(f"the admittance at {frequency:g} Hz must be a finite complex number, not {admittance!r}")
        points.append((2 * math.pi * frequency, admittance))
    (omega_low, y_low), (omega_high, y_high) = points
    if not omega_low < omega_high:
        raise ValueError("the second frequency must lie above the first")

    def c1_from(omega, admittance, c2):
        rest = 1 / (admittance - 1j * omega * c2)
        return -1 / (omega * rest.imag) if rest.imag < 0 else math.inf

    def mismatch(c2):
        return c1_from(omega_high, y_high, c2) - c1_from(omega_low, y_low, c2)

    low_c2, high_c2 = 0.0, y_high.imag / omega_high
    if not high_c2 > 0 or not mismatch(low_c2) < 0 < mismatch(high_c2 * (1 - 1e-12)):
        raise ValueError("the admittances are not those of a series RC with a capacitor across it")
    for _ in range(200):
        middle = (low_c2 + high_c2) / 2
        if mismatch(middle) < 0:
            low_c2 = middle
        else:
            high_c2 = middle
    c2 = (low_c2 + high_c2) / 2
    resistance = (1 / (y_high - 1j * omega_high * c2)).real
    c1 = c1_from(omega_high, y_high, c2)
    _positive(resistance_ohm=resistance, c1_f=c1)
    return resistance, c1, c2


# keys of the measured figures that code_figures takes
MEASURED = ("kpd_d50_v_per_ui", "full_scale_ua", "filter_r_ohm", "filter_c1_f", "filter_c2_f",
            "ring_gain_hz_per_v", "closing_error_hz")


def _measured(measured, name, sign_free=False):
    if name not in measured:
        raise ValueError(f"no measured {name}")
    value = measured[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"measured {name} must be a finite number, not {value!r}")
    if not sign_free and value <= 0:
        raise ValueError(f"measured {name} must be above zero, not {value!r}")
    return float(value)


def code_figures(measured, codes=(0, 1, 2, 3)):
    """Lock-in, crossover and phase margin at each gain code, from measured block figures,
    and the closing's frequency error over half the acquisition (highest) code's lock-in.

    measured holds every key of MEASURED, and for each code gm_code{N}_us and
    path_phase_code{N}, the measured phase table of the detector's output node and the V/I,
    which the phase margin counts."""
    if not codes or any(isinstance(code, bool) or code not in (0, 1, 2, 3) for code in codes):
        raise ValueError(f"gain codes must be among 0 to 3, not {codes!r}")
    kpd = _measured(measured, "kpd_d50_v_per_ui")
    full_scale = _measured(measured, "full_scale_ua") * 1e-6
    resistance = _measured(measured, "filter_r_ohm")
    c1 = _measured(measured, "filter_c1_f")
    c2 = _measured(measured, "filter_c2_f")
    kvco = _measured(measured, "ring_gain_hz_per_v")
    error = _measured(measured, "closing_error_hz", sign_free=True)
    figures = {}
    for code in sorted(set(codes)):
        gm = _measured(measured, f"gm_code{code}_us") * 1e-6
        figures[f"lock_in_mhz_code{code}"] = lock_in_hz(kpd, gm, resistance, kvco, full_scale) / 1e6
        figures[f"crossover_mhz_code{code}"] = crossover_hz(kpd, gm, kvco, resistance, c1, c2) / 1e6
        if f"path_phase_code{code}" not in measured:
            raise ValueError(f"no measured path_phase_code{code}")
        path = measured[f"path_phase_code{code}"]
        crossover = figures[f"crossover_mhz_code{code}"] * 1e6
        figures[f"path_phase_deg_code{code}"] = path_phase_deg(path, crossover)
        # the path's phase at the crossover adds to the filter's margin
        figures[f"phase_margin_deg_code{code}"] = (phase_margin_deg(kpd, gm, kvco, resistance, c1, c2)
                                                   + figures[f"path_phase_deg_code{code}"])
    acquisition = max(codes)
    figures["closing_error_over_half_lock_in"] = abs(error) / 1e6 / (figures[f"lock_in_mhz_code{acquisition}"] / 2)
    return figures


def resistance_for(time_constant_s, c1_f):
    """R that gives R C1 = time_constant_s."""
    _positive(time_constant_s=time_constant_s, c1_f=c1_f)
    return time_constant_s / c1_f


def figures(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f=0.0):
    """Natural frequency (Hz), damping and -3 dB bandwidth (Hz) of one loop setting."""
    wn = natural_frequency_rad(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, c1_f)
    return {"natural_hz": wn / (2 * math.pi),
            "damping": damping(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f),
            "bandwidth_hz": bandwidth_hz(kpd_v_per_ui, gm_a_per_v, kvco_hz_per_v, resistance_ohm, c1_f, c2_f)}


def gain_code(band):
    """V/I gain code that the loop steps down to once settled, for a ring band. The ring's
    gain falls as its band code rises, so the higher bands take more transconductance to
    hold the loop inside its window. Code 3 serves acquisition only."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 127:
        raise ValueError(f"band {band!r} is not a code of 0 to 127")
    if band >= 40:
        return 2
    return 1


def hold_drift(current_p_a, current_n_a, capacitance_f):
    """Drift of a held filter from the leakage into its two nodes (positive charges a node):
    the rate of the common mode and of p - n, in V/s, with capacitance_f on each node."""
    for name, value in (("current_p_a", current_p_a), ("current_n_a", current_n_a)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    _positive(capacitance_f=capacitance_f)
    return (current_p_a + current_n_a) / 2 / capacitance_f, (current_p_a - current_n_a) / capacitance_f
