import math
import os
import re
import subprocess
import sys

import numpy as np

BENCH = "benches/ac.sp"
VERILOG_A = "model/nilecho_lna.va"
OSDI = "build/model/nilecho_lna.osdi"
KIT_CELLS = "{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOAD = 0.5e-12                      # next-stage input, as in every bench
SWEEP = "dec 50 100k 1g"
NOISE_SWEEP = "lin 201 2.5meg 7.5meg"
FIT_BAND = (100e3, 100e6)
CIN_AT = 5e6
ROUT_AT = 1e6
SLOPES = np.arange(0.5, 3.0 + 1e-9, 0.01)
FLICKER_AT = 1e6
SK_ROUNDS = 30
FAR_POLE = 10e9                     # Hz, second pole of a setting whose band holds one

# gain[1:0] pin levels and the model's gain_code for each setting
SETTINGS = {"24": ("1", "1", 2), "6": ("0", "1", 1), "m12": ("0", "0", 0)}
FIGURES = ("gain24_db", "gain6_db", "gainm12_db", "f3db_mhz", "vn_uvrms")
PARAMETERS = [f"{name}_{setting}" for setting in SETTINGS
              for name in ("gain", "pole", "q", "zero_tau", "cin", "rout")]
PARAMETERS += ["rin", "vout", "noise_white", "noise_flicker", "noise_slope"]
LINE = re.compile(r"^result (\w+) = (\S*)[ \t]*$", re.M)


class BenchError(Exception):
    pass


# PARSING
def figures(log, names=FIGURES):
    found = {}
    for name, text in LINE.findall(log):
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} reads '{text}', not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


# ngspice's wrdata gives every complex vector as frequency, real, imaginary.
def complex_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != 3 * count:
        raise BenchError(f"{path} has {table.shape[1]} columns, not {3 * count}")
    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(frequency <= 0):
        raise BenchError(f"{path} holds a value that is not a number or a frequency at or below zero")
    for k in range(1, count):
        if not np.allclose(table[:, 3 * k], frequency, rtol=1e-9):
            raise BenchError(f"{path} has unequal frequency columns")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def real_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} is not {count} real vectors")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


# FITTING
# Least squares of the gain curve to -gain * (1 + s tz) / (1 + s / (w0 q) + s^2 / w0^2) by
# Sanathanan-Koerner rounds, each weighted by the last denominator and by 1/|H|, so the
# error is relative at every frequency. The model's own rout and the load add a pole that
# the circuit's curve already holds, so the target is the curve with that pole taken out.
def fit_response(frequency, response, rout, load=LOAD, rounds=SK_ROUNDS):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 6 or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise BenchError("the gain curve is too short or holds a zero or a value that is not a number")
    scale = 2 * math.pi * math.sqrt(frequency.min() * frequency.max())
    s = 2j * math.pi * frequency / scale
    target = response * (1 + s * scale * rout * load)

    b0, b1, a1, a2 = sanathanan_koerner(s, target, 2, rounds)

    # When the band holds only one pole (the -12 dB setting at ff_hot), the square term
    # comes out at or below zero. The second pole is then put at FAR_POLE and the first
    # is fitted alone.
    if a2 <= 0:
        far = FAR_POLE * 2 * math.pi / scale
        b0, b1, a1 = sanathanan_koerner(s, target * (1 + s / far), 1, rounds)
        a1, a2 = a1 + 1 / far, a1 / far

    if b0 >= 0:
        raise BenchError("the fitted mid-band gain does not invert")
    if a1 <= 0 or a2 <= 0:
        raise BenchError(f"the fitted poles are not stable (a1 {a1:.3g}, a2 {a2:.3g})")
    omega = scale / math.sqrt(a2)
    return {"gain": -b0, "pole": omega / (2 * math.pi), "q": math.sqrt(a2) / a1, "zero_tau": b1 / b0 / scale}


def sanathanan_koerner(s, target, order, rounds):
    denominator = np.ones_like(s)
    for _ in range(rounds):
        weight = 1 / np.abs(denominator * target)
        columns = [np.ones_like(s), s] + [-target * s ** k for k in range(1, order + 1)]
        matrix = np.array(columns).T * weight[:, None]
        right = target * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([right.real, right.imag]), rcond=None)[0]
        denominator = 1 + sum(solution[1 + k] * s ** k for k in range(1, order + 1))
    return [float(value) for value in solution]


def model_response(frequency, fit, rout, load=LOAD):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * fit["pole"]
    pair = 1 + s / (omega * fit["q"]) + (s / omega) ** 2
    return -fit["gain"] * (1 + s * fit["zero_tau"]) / pair / (1 + s * rout * load)


# White plus flicker, fitted to the power density with relative weights. The slope is
# searched on a grid, and the two densities are linear least squares at each slope.
def fit_noise(frequency, density, slopes=SLOPES):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("the noise density is too short or holds a value at or below zero")
    power = density ** 2
    best = None
    for slope in slopes:
        shape = (FLICKER_AT / frequency) ** slope
        matrix = np.array([np.ones_like(frequency), shape]).T / power[:, None]
        white, flicker = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)[0]
        if white < 0 or flicker < 0:
            white, flicker = one_term(frequency, power, shape)
        error = np.sum(((white + flicker * shape) / power - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, white, flicker, slope)
    _, white, flicker, slope = best
    return {"noise_white": math.sqrt(white), "noise_flicker": math.sqrt(flicker), "noise_slope": float(slope)}


def one_term(frequency, power, shape):
    white = 1 / np.mean(1 / power)
    flicker = np.sum(shape / power) / np.sum(shape ** 2 / power ** 2)
    white_error = np.sum((white / power - 1) ** 2)
    flicker_error = np.sum((flicker * shape / power - 1) ** 2)
    return (white, 0.0) if white_error <= flicker_error else (0.0, flicker)


def noise_density(frequency, fit):
    frequency = np.asarray(frequency, dtype=float)
    shape = (FLICKER_AT / frequency) ** fit["noise_slope"]
    return np.sqrt(fit["noise_white"] ** 2 + fit["noise_flicker"] ** 2 * shape)


# Input admittance from the source current, and output impedance less the bench load.
def input_capacitance(frequency, inp, source_current, at=CIN_AT):
    admittance = -source_current / inp
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return float(np.interp(math.log(at), np.log(frequency), capacitance))


def input_resistance(inp, source_current):
    conductance = (-source_current[0] / inp[0]).real
    if conductance <= 0:
        raise BenchError("the input conductance is not positive")
    return 1 / conductance


def output_resistance(frequency, impedance, load=LOAD):
    own = 1 / (1 / impedance - 2j * math.pi * frequency * load)
    resistance = float(own.real[0])
    if resistance <= 0:
        raise BenchError("the output resistance is not positive")
    return resistance


def in_band(frequency, band=FIT_BAND):
    return (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))


# DECKS
def deck_body(bench, root):
    lines = bench.splitlines()[1:]
    if not any(line.lower().startswith(".control") for line in lines):
        raise BenchError(f"{BENCH} has no control block")
    body = []
    for line in lines:
        if line.lower().startswith(".control"):
            break
        body.append(re.sub(r"^\.include (cells|benches)/", rf".include {root}/\1/", line, flags=re.I))
    return "\n".join(body) + "\n"


# The ac bench's own steps that solve transmit and then hold the gates through its inductors,
# read from its control block up to its first analysis, so both benches hold them alike.
def held_gate_steps(bench):
    control = re.search(r"^\.control\s*$(.*?)^\.endc", bench, re.M | re.S | re.I)
    if not control:
        raise BenchError(f"{BENCH} has no control block")
    steps = []
    for line in control.group(1).splitlines():
        line = line.strip()
        if re.match(r"(ac|noise|tran|dc)\s", line):
            break
        if line and not line.startswith("*"):
            steps.append(line)
    if "alter rgn = 1" not in steps or "alter rgp = 1" not in steps or "alter vtx dc = 0" not in steps:
        raise BenchError(f"{BENCH} does not hold the gates before its first analysis")
    return steps


def measure(out, inp, setting, bandwidth=False):
    lines = [f"let gain = vdb({out}) - vdb({inp})",
             f"meas ac gain{setting}_db find gain at=5e6",
             f'echo "result gain{setting}_db = $&gain{setting}_db"']
    if bandwidth:
        lines += [f"let f3_level = gain{setting}_db - 3",
                  "meas ac f3db when gain = f3_level fall=1 from=5e6",
                  "let f3db_mhz = f3db / 1e6",
                  'echo "result f3db_mhz = $&f3db_mhz"']
    return "\n".join(lines) + "\n"


def noise_lines(out, name, sweep=NOISE_SWEEP):
    return (f"noise v({out}) vs {sweep}\n"
            "setplot previous\n"
            f"wrdata {name} inoise_spectrum\n"
            "setplot next\n"
            "let vn_uvrms = inoise_total * 1e6\n"
            'echo "result vn_uvrms = $&vn_uvrms"\n')


def circuit_deck(body, held, header, netlist, kit):
    control = held + ["op",
                      "let out_dc = v(out)",
                      'echo "result out_dc = $&out_dc"']
    for setting, (gain1, gain0, _) in SETTINGS.items():
        control += ["",
                    f"* {setting.replace('m', '-')} DB",
                    f"alter vg1 dc = {'$supply' if gain1 == '1' else '0'}",
                    f"alter vg0 dc = {'$supply' if gain0 == '1' else '0'}",
                    f"ac {SWEEP}",
                    f"wrdata circuit_ac_{setting}.txt v(out) v(inp) i(vs)",
                    measure("out", "inp", setting, bandwidth=setting == "24"),
                    "alter @vs[acmag] = 0",
                    "alter @iout[acmag] = 1",
                    f"ac lin 1 {ROUT_AT:g} {ROUT_AT:g}",
                    f"wrdata circuit_zout_{setting}.txt v(out)",
                    "alter @vs[acmag] = 1",
                    "alter @iout[acmag] = 0"]
        if setting == "24":
            control.append(noise_lines("out", "circuit_noise.txt"))
    return ("Nilecho transistor circuit for the model fit\n"
            f".include {header}\n.include {netlist}\n.include {kit}\n"
            + body
            + "\n* OUTPUT IMPEDANCE PROBE\nIout 0 out dc 0 ac 0\n\n"
            + ".control\n" + "\n".join(line.rstrip() for line in control) + "\n.endc\n.end\n")


def model_card(name, gain_code, parameters):
    words = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} nilecho_lna gain_code={gain_code} {words}\n"


def model_deck(parameters, osdi, root, sweep=SWEEP, noise_sweep=NOISE_SWEEP):
    lines = ["Nilecho Verilog-A model against the transistor circuit",
             f".include {root}/benches/bench_parts.sp",
             "Vs src 0 dc 0 ac 1"]
    for setting, (_, _, code) in SETTINGS.items():
        lines += ["",
                  model_card(f"lna{setting}", code, parameters).rstrip(),
                  f"Xtd{setting} src inp{setting} bench_transducer",
                  f"N{setting} inp{setting} out{setting} 0 lna{setting}",
                  f"CL{setting} out{setting} 0 {LOAD:g}"]
    control = ["pre_osdi " + osdi, f"ac {sweep}",
               "wrdata model_ac.txt " + " ".join(f"v(out{s}) v(inp{s})" for s in SETTINGS)]
    for setting in SETTINGS:
        control.append(measure(f"out{setting}", f"inp{setting}", setting, bandwidth=setting == "24"))
    control.append(noise_lines("out24", "model_noise.txt", noise_sweep))
    return "\n".join(lines) + "\n\n.control\n" + "\n".join(line.rstrip() for line in control) + "\n.endc\n.end\n"


def run(deck, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}.sp: {errors[0]}")
    return log


# One thread per ngspice run, whatever the environment says.
def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


# FILES FOR THE DATASHEET
def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for key, value in parameters.items():
            handle.write(f"{key} = {value:.10g}\n")


def read_parameters(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    parameters = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}: unreadable line '{line}'")
        try:
            parameters[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{path}: {match[1]} is not a number") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return parameters


def write_curve(path, frequency, response):
    with open(path, "w") as handle:
        handle.write("# frequency_hz gain_db phase_deg\n")
        for f, h in zip(frequency, response):
            handle.write(f"{f:.6e} {20 * math.log10(abs(h)):.5f} {math.degrees(np.angle(h)):.4f}\n")


def write_noise(path, frequency, density):
    with open(path, "w") as handle:
        handle.write("# frequency_hz density_nv_per_rthz\n")
        for f, d in zip(frequency, density):
            handle.write(f"{f:.6e} {d * 1e9:.5f}\n")


# BENCH
def results(model, circuit):
    return {
        "gain_err_db": abs(model["gain24_db"] - circuit["gain24_db"]),
        "gain6_err_db": abs(model["gain6_db"] - circuit["gain6_db"]),
        "gainm12_err_db": abs(model["gainm12_db"] - circuit["gainm12_db"]),
        "gain_db": model["gain24_db"],
        "circuit_gain_db": circuit["gain24_db"],
        "f3db_mhz": model["f3db_mhz"],
        "circuit_f3db_mhz": circuit["f3db_mhz"],
        "f3db_err_pct": 100 * abs(model["f3db_mhz"] / circuit["f3db_mhz"] - 1),
        "vn_uvrms": model["vn_uvrms"],
        "circuit_vn_uvrms": circuit["vn_uvrms"],
        "vn_err_pct": 100 * abs(model["vn_uvrms"] / circuit["vn_uvrms"] - 1),
    }


def fit_circuit(folder):
    parameters = {}
    curves = {}
    for setting in SETTINGS:
        frequency, (out, inp, source_current) = complex_columns(
            os.path.join(folder, f"circuit_ac_{setting}.txt"), 3)
        at, (impedance,) = complex_columns(os.path.join(folder, f"circuit_zout_{setting}.txt"), 1)
        rout = output_resistance(at, impedance)
        response = out / inp
        band = in_band(frequency)
        fit = fit_response(frequency[band], response[band], rout)
        for key, value in fit.items():
            parameters[f"{key}_{setting}"] = value
        parameters[f"cin_{setting}"] = input_capacitance(frequency, inp, source_current)
        parameters[f"rout_{setting}"] = rout
        if setting == "24":
            parameters["rin"] = input_resistance(inp, source_current)
        curves[setting] = (frequency, response)
    frequency, (density,) = real_columns(os.path.join(folder, "circuit_noise.txt"), 1)
    parameters.update(fit_noise(frequency, density))
    return parameters, curves, (frequency, density)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    osdi = os.path.join(root, OSDI)
    if not os.path.exists(osdi):
        raise BenchError(f"{OSDI} is missing, build it with make model")
    if os.path.getmtime(osdi) < os.path.getmtime(os.path.join(root, VERILOG_A)):
        raise BenchError(f"{OSDI} is older than {VERILOG_A}, build it with make model")
    spiceinit(folder)

    # TRANSISTOR CIRCUIT
    with open(BENCH) as handle:
        bench = handle.read()
    kit = KIT_CELLS.format(root=os.environ["PDK_ROOT"])
    deck = circuit_deck(deck_body(bench, root), held_gate_steps(bench), os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], kit)
    log = run(deck, "circuit", folder)
    circuit = figures(log, FIGURES + ("out_dc",))

    # FIT
    parameters, curves, noise = fit_circuit(folder)
    parameters["vout"] = circuit["out_dc"]
    parameters = {name: parameters[name] for name in PARAMETERS}
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)

    # MODEL
    log = run(model_deck(parameters, osdi, root), "model", folder)
    model = figures(log)
    frequency, columns = complex_columns(os.path.join(folder, "model_ac.txt"), 2 * len(SETTINGS))
    noise_frequency, (density,) = real_columns(os.path.join(folder, "model_noise.txt"), 1)

    # CURVES
    for k, setting in enumerate(SETTINGS):
        write_curve(os.path.join(folder, f"circuit_gain_{setting}.txt"), *curves[setting])
        write_curve(os.path.join(folder, f"model_gain_{setting}.txt"), frequency,
                    columns[2 * k] / columns[2 * k + 1])
    write_noise(os.path.join(folder, "circuit_noise_density.txt"), *noise)
    write_noise(os.path.join(folder, "model_noise_density.txt"), noise_frequency, density)

    # FIGURES
    for name, value in results(model, circuit).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
