"""Far-end channel model and its checks in ngspice."""

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from pavdrive import kit

ROOT = Path(__file__).resolve().parent.parent
FAREND = ROOT / "benches" / "farend.sp"

# Trace
IMPEDANCE = 50.0
DELAY = 47e-12
DC_RESISTANCE = 10.0
TAN_DELTA = 0.02
LOSS_DB = 3.0
LOSS_FREQUENCY = 8e9
SECTIONS = 30

# Branch corners and fit band
SKIN_CORNERS = (1e9, 5e9, 25e9)
DIELECTRIC_CORNERS = (2e9, 20e9)
FIT_BAND = (2e9, 30e9)

# Laser
SERIES_RESISTANCE = 130.0
EMISSION = 2.0
LASER_CURRENT = 5.5e-3
LASER_VOLTAGE = 2.05
LASER_TEMPERATURE = 25.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Pulse and FFT grid
UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
PULSE_START = 20e-12
TIME_STEP = 1e-12
POINTS = 2048

PARAMS = ".param vdd=0.7 vanode=2.9 rscale=1 cscale=1 wire_scale=1\n"
FAILURE_WORDS = ("error", "fatal", "aborted", "too small", "singular", "no such vector", "interrupted")


# Laser diode

def thermal_voltage(celsius=LASER_TEMPERATURE):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def diode_saturation_current():
    """IS from I = IS (exp(Vd / (N Vt)) - 1) at the bias point, Vd = 2.05 V - 130 ohm * 5.5 mA."""
    diode_voltage = LASER_VOLTAGE - SERIES_RESISTANCE * LASER_CURRENT
    return LASER_CURRENT / math.expm1(diode_voltage / (EMISSION * thermal_voltage()))


def diode_resistance():
    return EMISSION * thermal_voltage() / (LASER_CURRENT + diode_saturation_current())


# Trace ladder
#
# One of N sections is a series Z followed by a shunt Y:
#   Z(f) = Rdc / N + jwL + sum_k jw Lk Rk / (Rk + jw Lk)     skin, Rk parallel Lk
#   Y(f) = jwC + sum_k jw Ck / (1 + jw Rk Ck)                dielectric, Rk series Ck
# The skin branches are fitted to Re Z = Rs sqrt(f) / N and the dielectric branches
# to Re Y = w C tan(delta), both over FIT_BAND with the corners fixed. We then trim
# L and C so that the section holds exactly Z0 td / N and td / (Z0 N) at 8 GHz with
# the branches included, which keeps the line at 50 ohm and 47 ps where it matters.

def _fit_weights(basis, target):
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"branch fit gave a non-positive element: {weights}")
    return weights


def skin_branches(skin_coefficient):
    f = np.geomspace(*FIT_BAND, 200)
    corners = np.array(SKIN_CORNERS)
    x = f[:, None] / corners
    basis = x ** 2 / (1 + x ** 2) / np.sqrt(f)[:, None]
    resistances = _fit_weights(basis, np.ones_like(f)) * skin_coefficient / SECTIONS
    return [(r, r / (2 * math.pi * corner)) for r, corner in zip(resistances, corners)]


def dielectric_branches():
    f = np.geomspace(*FIT_BAND, 200)
    corners = np.array(DIELECTRIC_CORNERS)
    x = f[:, None] / corners
    target = np.full_like(f, TAN_DELTA * DELAY / IMPEDANCE / SECTIONS)
    capacitances = _fit_weights(x / (1 + x ** 2), target)
    return [(1 / (2 * math.pi * corner * c), c) for c, corner in zip(capacitances, corners)]


def skin_impedance(branches, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return sum(s * inductance * r / (r + s * inductance) for r, inductance in branches)


def dielectric_admittance(branches, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return sum(s * c / (1 + s * r * c) for r, c in branches)


def section_values(skin_coefficient):
    skin = skin_branches(skin_coefficient)
    dielectric = dielectric_branches()
    omega = 2 * math.pi * LOSS_FREQUENCY
    inductance = IMPEDANCE * DELAY / SECTIONS - skin_impedance(skin, LOSS_FREQUENCY).imag / omega
    capacitance = DELAY / IMPEDANCE / SECTIONS - dielectric_admittance(dielectric, LOSS_FREQUENCY).imag / omega
    return {
        "resistance": DC_RESISTANCE / SECTIONS,
        "inductance": inductance,
        "capacitance": capacitance,
        "skin": skin,
        "dielectric": dielectric,
    }


def series_impedance(values, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return values["resistance"] + s * values["inductance"] + skin_impedance(values["skin"], f)


def shunt_admittance(values, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return s * values["capacitance"] + dielectric_admittance(values["dielectric"], f)


def _s21(a, b, c, d, reference):
    return 2 / (a + b / reference + c * reference + d)


def ladder_s21(values, f, reference=IMPEDANCE):
    """S21 of the cascade, ABCD = [[1 + ZY, Z], [Y, 1]] ** N."""
    z = series_impedance(values, f)
    y = shunt_admittance(values, f)
    section = np.array([[1 + z * y, z], [y, np.ones_like(z)]]).transpose(2, 0, 1)
    total = np.linalg.matrix_power(section, SECTIONS)
    return _s21(total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1], reference)


def line_s21(values, f, reference=IMPEDANCE):
    """S21 of the distributed line with the same totals, gamma l = sqrt(ZY) and Zc = sqrt(Z / Y)."""
    z = SECTIONS * series_impedance(values, f)
    y = SECTIONS * shunt_admittance(values, f)
    gamma = np.sqrt(z * y)
    characteristic = np.sqrt(z / y)
    return _s21(np.cosh(gamma), characteristic * np.sinh(gamma), np.sinh(gamma) / characteristic,
                np.cosh(gamma), reference)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def fit_skin():
    """Skin coefficient Rs (ohm per root hertz, whole trace) that gives 3.0 dB at 8 GHz."""
    def excess(coefficient):
        return loss_db(ladder_s21(section_values(coefficient), [LOSS_FREQUENCY]))[0] - LOSS_DB
    return brentq(excess, 1e-6, 1e-3, xtol=1e-12)


def trace_elements(values):
    return SECTIONS * (3 + 2 * len(values["skin"]) + 2 * len(values["dielectric"]))


def trace_subckt(values):
    lines = [".subckt trace_section a b", f"rdc a s0 {values['resistance']:.6g}"]
    node = "s0"
    for index, (r, inductance) in enumerate(values["skin"], 1):
        lines += [f"rskin{index} {node} s{index} {r:.6g}", f"lskin{index} {node} s{index} {inductance:.6g}"]
        node = f"s{index}"
    lines += [f"l1 {node} b {values['inductance']:.6g}", f"c1 b 0 {values['capacitance']:.6g}"]
    for index, (r, c) in enumerate(values["dielectric"], 1):
        lines += [f"rdiel{index} b d{index} {r:.6g}", f"cdiel{index} d{index} 0 {c:.6g}"]
    lines += [".ends trace_section", "", ".subckt trace a b"]
    nodes = ["a"] + [f"n{index}" for index in range(1, SECTIONS)] + ["b"]
    lines += [f"x{index + 1} {nodes[index]} {nodes[index + 1]} trace_section" for index in range(SECTIONS)]
    lines.append(".ends trace")
    return "\n".join(lines) + "\n"


# ngspice runs

def run_ngspice(deck, folder, name):
    """Run deck in batch mode in folder and return the log. Any error in the log raises."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if any(word in line.lower() for word in FAILURE_WORDS)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode}): {failures[:3]}")
    return log


def read_table(path, columns, rows=None):
    """Read a wrdata file, which must hold exactly `columns` finite numbers on every row."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"ngspice wrote no {path.name}")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path.name} is empty")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name} is not a numeric table: {error}") from error
    if table.size == 0 or table.shape[1] != columns:
        raise ValueError(f"{path.name}: expected {columns} columns, got shape {table.shape}")
    if rows is not None and table.shape[0] != rows:
        raise ValueError(f"{path.name}: expected {rows} rows, got {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} holds non-finite values")
    return table


def _deck(title, source, analysis, output, vectors):
    return (
        f"{title}\n"
        f".include {FAREND}\n"
        + PARAMS +
        f"vsource in 0 {source}\n"
        "rsource in a 50\n"
        "xtrace a b trace\n"
        "rload b 0 50\n"
        ".control\n"
        f"{analysis}\n"
        f"wrdata {output} {vectors}\n"
        ".endc\n"
        ".end\n"
    )


def measure_s21(folder, points=301, stop=30e9):
    """Frequencies and S21 = 2 V(b) / V(source) from an ngspice .ac of the trace in 50 ohm."""
    folder = Path(folder)
    frequencies = np.linspace(0, stop, points)
    (folder / "s21.txt").unlink(missing_ok=True)
    deck = _deck("far-end trace between 50 ohm terminations", "dc 0 ac 1",
                 f"ac lin {points} 0 {stop:.6e}", "s21.txt", "v(b) v(in)")
    run_ngspice(deck, folder, "s21")
    table = read_table(folder / "s21.txt", 6, points)
    for column in (0, 3):
        if not np.allclose(table[:, column], frequencies, rtol=1e-6, atol=1.0):
            raise ValueError("s21.txt: frequencies differ from those requested")
    return frequencies, 2 * (table[:, 1] + 1j * table[:, 2]) / (table[:, 4] + 1j * table[:, 5])


def pulse_spectrum(f):
    """Fourier transform of the 1 V trapezoid, a UI-wide box convolved with an edge-wide box."""
    centre = PULSE_START + (EDGE + UNIT_INTERVAL) / 2
    f = np.asarray(f, dtype=float)
    return UNIT_INTERVAL * np.sinc(f * UNIT_INTERVAL) * np.sinc(f * EDGE) * np.exp(-2j * math.pi * f * centre)


def pulse_from_s21(s21):
    """V(b) for the pulse behind 50 ohm, the inverse FFT of S21 / 2 times the pulse spectrum."""
    if len(s21) != POINTS // 2 + 1:
        raise ValueError("S21 is not on the FFT grid")
    f = np.fft.rfftfreq(POINTS, TIME_STEP)
    return np.fft.irfft(s21 / 2 * pulse_spectrum(f), POINTS) / TIME_STEP


def measure_pulse(folder, step, stop=1e-9):
    """V(b) for the pulse from an ngspice transient, resampled on TIME_STEP."""
    folder = Path(folder)
    start = PULSE_START
    corners = [0, start, start + EDGE, start + UNIT_INTERVAL, start + UNIT_INTERVAL + EDGE]
    pwl = " ".join(f"{t:.4e} {v}" for t, v in zip(corners, [0, 0, 1, 1, 0]))
    (folder / "pulse.txt").unlink(missing_ok=True)
    deck = _deck("far-end trace pulse response", f"pwl({pwl})",
                 f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", "pulse.txt", "v(b)")
    run_ngspice(deck, folder, "pulse")
    table = read_table(folder / "pulse.txt", 2)
    if np.any(np.diff(table[:, 0]) <= 0) or table[-1, 0] < stop * (1 - 1e-6):
        raise ValueError("pulse.txt does not cover the transient")
    times = np.arange(0, stop, TIME_STEP)
    return times, np.interp(times, table[:, 0], table[:, 1])


def compare_pulse(folder, step):
    """Transient pulse and the FFT of the ngspice S21, with the peak error relative to the FFT peak."""
    _, s21 = measure_s21(folder, POINTS // 2 + 1, 1 / (2 * TIME_STEP))
    times, simulated = measure_pulse(folder, step)
    expected = pulse_from_s21(s21)[: len(times)]
    error = np.max(np.abs(simulated - expected)) / np.max(np.abs(expected))
    return times, simulated, expected, error


def rising_crossing(times, values, level):
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"no rising crossing of {level}")
    i = above[0]
    return times[i - 1] + (level - values[i - 1]) / (values[i] - values[i - 1]) * (times[i] - times[i - 1])


def pulse_delay(times, response):
    """Delay from the source edge to the response edge, each taken at half its own peak."""
    return rising_crossing(times, response, response.max() / 2) - (PULSE_START + EDGE / 2)


# Report and plot

def plot_loss(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, s21 = measure_s21(folder)
    db = 20 * np.log10(np.abs(s21))
    marker = np.argmin(np.abs(frequencies - LOSS_FREQUENCY))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequencies / 1e9, db, color="tab:blue")
    axes.plot(frequencies[marker] / 1e9, db[marker], "o", color="tab:red")
    axes.annotate(f"{db[marker]:.2f} dB at 8 GHz", (frequencies[marker] / 1e9, db[marker]),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlim(0, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Trace model |S21| in 50 ohm, ngspice .ac of benches/farend.sp", fontsize=10)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    coefficient = fit_skin()
    values = section_values(coefficient)
    if "--subckt" in arguments:
        sys.stdout.write(trace_subckt(values))
        return

    with tempfile.TemporaryDirectory(prefix="farend_") as folder:
        report(coefficient, values, Path(folder), "--plot" in arguments)


def report(coefficient, values, folder, plot):
    print(f"IS = {diode_saturation_current():.6e} A, rd = {diode_resistance():.3f} ohm")
    print(f"Rs = {coefficient:.4e} ohm/sqrt(Hz), {coefficient * math.sqrt(LOSS_FREQUENCY):.2f} ohm at 8 GHz")
    print(f"trace elements = {trace_elements(values)} in {SECTIONS} sections")
    frequencies, s21 = measure_s21(folder)
    for target in (4e9, 8e9, 16e9):
        index = np.argmin(np.abs(frequencies - target))
        print(f"|S21| at {target / 1e9:.0f} GHz = {-loss_db(s21[index]):.3f} dB (ngspice), "
              f"{-loss_db(ladder_s21(values, [target]))[0]:.3f} dB (ladder)")
    for step in (0.1e-12, 1e-12):
        times, simulated, _, error = compare_pulse(folder, step)
        print(f"step {step * 1e12:.1f} ps: delay {pulse_delay(times, simulated) * 1e12:.2f} ps, "
              f"peak {simulated.max():.4f} V, error {100 * error:.3f} % of peak")
    if plot:
        plot_loss(ROOT / "doc" / "plots" / "channel_loss.png", folder)


if __name__ == "__main__":
    main(sys.argv[1:])
