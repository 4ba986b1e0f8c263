"""Command benches of the real-number model: the staircase on transistors and on the model, and the model's linearity."""

import argparse
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = measure.LSB
CODES = 256
RAMP_STEPS = 16
BASELINE = 0.3005
REST_NS = 200
NOISE_SEED = 1
SINE = {"count": 4096, "cycles": 127, "amplitude": 0.2985}
PERIOD_NS = 400


class BenchError(Exception):
    pass


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this as a signoff command bench")
    return value


def characterise(folder):
    params = os.path.join(folder, "params.txt")
    run(["python3", os.path.join(ROOT, "benches", "characterise.py"), params], folder, "characterise.out")
    if not os.path.isfile(params):
        raise BenchError("the characterisation wrote no parameter file")
    return params


def build_model(folder):
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in ("model/dawpa_model.sv", "model/dawpa_run.sv", "rtl/dawpa_logic.sv")]
    run(["iverilog", "-g2012", "-o", image] + sources, folder, "iverilog.log")
    return image


def read_codes(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"no codes at {path}")
    with open(path) as handle:
        fields = [line.strip() for line in handle if line.strip()]
    if len(fields) != count:
        raise BenchError(f"{path} holds {len(fields)} codes for {count} levels")
    codes = []
    for number, field in enumerate(fields, start=1):
        if field == "x":
            codes.append(None)
            continue
        try:
            code = int(field)
        except ValueError:
            raise BenchError(f"{path} line {number}: {field!r} is no code") from None
        if not 0 <= code < CODES:
            raise BenchError(f"{path} line {number}: {code} is outside 0 to 255")
        codes.append(code)
    return codes


def model_codes(folder, image, params, levels, name, baseline=None, seed=None, residues=None):
    """Codes of the levels in turn, or each stepped from a baseline held for REST_NS, with a seed for the noise."""
    levels_path = os.path.join(folder, f"{name}.levels")
    codes_path = os.path.join(folder, f"{name}.codes")
    with open(levels_path, "w") as handle:
        handle.writelines(f"{level:.9f}\n" for level in levels)
    command = ["vvp", "-N", image, f"+params={os.path.abspath(params)}", f"+levels={levels_path}",
               f"+codes={codes_path}", f"+period={PERIOD_NS}"]
    if baseline is not None:
        command += [f"+baseline={baseline:.9f}", f"+rest={REST_NS}"]
    if seed is not None:
        command.append(f"+seed={seed}")
    if residues is not None:
        command.append(f"+residues={residues}")
    run(command, folder, f"{name}.log")
    return read_codes(codes_path, len(levels))


def noise_rms(params):
    """The input noise in volts that a parameter file gives the model."""
    noise = read_parameters(params, ("noise_rms",))["noise_rms"]
    if not 0 <= noise < math.inf:
        raise BenchError(f"{params} gives noise_rms = {noise}")
    return noise


def noise_notes(params):
    """The parameter file's comments on noise_rms, which say where the figure came from."""
    with open(params) as handle:
        return [line.strip().lstrip("#").strip() for line in handle if line.startswith("#") and "noise_rms" in line]


def without_noise(folder, params):
    """A copy of the parameter file with the noise off, for the static figures."""
    noise_rms(params)
    path = os.path.join(folder, "params_without_noise.txt")
    with open(params) as source, open(path, "w") as handle:
        for line in source:
            handle.write("noise_rms = 0\n" if line.partition("=")[0].strip() == "noise_rms" else line)
    return path


def staircase_levels():
    step, offset = measure.STAIRCASE["step"], measure.STAIRCASE["offset"]
    return [0.3 + (step * level + offset + 0.5) * LSB for level in range(measure.STAIRCASE["count"])]


def transistor_staircase(folder):
    """The staircase deck as signoff would run it, with the corner's header and netlist ahead of it."""
    with open(os.path.join(ROOT, "benches", "staircase.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, "staircase.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n")
        handle.write(body.replace("$ROOT", ROOT))
    run(["ngspice", "-b", deck], folder, "staircase.log")
    table = measure.read_table(os.path.join(folder, "staircase.txt"))
    rows, worst = measure.staircase(table, **measure.STAIRCASE)
    return rows, worst, table


def read_freezes(path, count):
    """Held input, six decisions and sixth residue at each flash freeze, one line a conversion; '#' starts a note."""
    if not os.path.isfile(path):
        raise BenchError(f"no flash freezes at {path}")
    freezes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 8:
                raise BenchError(f"{path} line {number} has {len(fields)} fields, not 8")
            try:
                vin, residue = float(fields[0]), float(fields[7])
                decisions = [int(field) for field in fields[1:7]]
            except ValueError:
                raise BenchError(f"{path} line {number} is not a level, six decisions and a residue") from None
            if not (math.isfinite(vin) and math.isfinite(residue)) or any(d not in (-1, 0, 1) for d in decisions):
                raise BenchError(f"{path} line {number} holds no valid freeze: {line.strip()}")
            freezes.append((vin, decisions, residue))
    if len(freezes) != count:
        raise BenchError(f"{path} holds {len(freezes)} flash freezes for {count} conversions")
    return freezes


def residue_errors(freezes):
    """Residue error at each freeze against the ideal residue of its own decisions, referred to the input in LSB."""
    return [measure.residue_error(vin, decisions, residue) for vin, decisions, residue in freezes]


def read_parameters(params, names):
    if not os.path.isfile(params):
        raise BenchError(f"no parameter file at {params}")
    found = {}
    with open(params) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            name = name.strip()
            if equals and name in names:
                if name in found:
                    raise BenchError(f"{params} gives {name} twice")
                try:
                    found[name] = float(value)
                except ValueError:
                    raise BenchError(f"{params} gives {name} = {value.strip()!r}, which is no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{params} has no line for {', '.join(missing)}")
    return found


def model_trip_points(params):
    """Stage 1's rising and stage 2's falling trip points, stage 2 referred to the input through stage 1 at d = 0."""
    names = ("vcm", "s1_gain_z", "s1_dac_z", "s1_offset_z", "s1_trip_l_up", "s1_trip_h_up", "s2_trip_h_down",
             "s2_trip_l_down")
    value = read_parameters(params, names)
    vcm, gain = value["vcm"], value["s1_gain_z"]
    middle = vcm - gain / 2 * (value["s1_dac_z"] - vcm) + value["s1_offset_z"]
    return [("l1", value["s1_trip_l_up"]), ("h1", value["s1_trip_h_up"]),
            ("h2", vcm + (middle - value["s2_trip_h_down"]) / gain),
            ("l2", vcm + (middle - value["s2_trip_l_down"]) / gain)]


def agreement(transistor, model):
    """Worst difference between model and transistor codes, level by level."""
    if len(transistor) != len(model):
        raise BenchError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    for level, code in enumerate(model):
        if code is None:
            raise BenchError(f"the model gave no valid code at level {level}")
    return max(abs(a - b) for a, b in zip(transistor, model))


def ramp_levels(steps=RAMP_STEPS, low=0, high=CODES - 1):
    """Steps evenly over codes low to high, the whole range unless told."""
    return [0.3 + (low + (index + 0.5) / steps) * LSB for index in range((high - low + 1) * steps)]


def linearity(codes, steps=RAMP_STEPS, low=0, high=CODES - 1):
    """DNL of the codes between low and high (1 to 254 unless told) from a ramp's histogram against their mean width,
    and INL at their lower transitions."""
    if not 0 <= low < high - 1 < CODES - 1:
        raise BenchError(f"codes {low} to {high} leave no inner code")
    if any(code is None for code in codes):
        raise BenchError(f"the ramp gave no valid code at step {codes.index(None)}")
    if any(b < a for a, b in zip(codes, codes[1:])):
        drop = next(index for index, (a, b) in enumerate(zip(codes, codes[1:])) if b < a)
        print(f"note: the ramp's code falls at step {drop + 1}")
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    inner = counts[low + 1:high]
    mean = sum(inner) / len(inner)
    if mean == 0:
        raise BenchError("the ramp reached no inner code")
    dnl = [count / mean - 1 for count in inner]
    inl, total = [], 0.0
    for value in dnl:
        inl.append(total)
        total += value
    return dnl, inl, mean / steps


def sine_levels(count=SINE["count"], cycles=SINE["cycles"], amplitude=SINE["amplitude"]):
    return [0.6 + amplitude * math.sin(2 * math.pi * cycles * index / count) for index in range(count)]


def solve3(matrix, vector):
    size = 3
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows[row][pivot]))
        if abs(rows[best][pivot]) < 1e-12:
            raise BenchError("the sine fit is singular")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(size):
            if row != pivot:
                factor = rows[row][pivot] / rows[pivot][pivot]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[pivot])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def enob(codes, cycles=SINE["cycles"]):
    """ENOB from a three-parameter sine fit at the known coherent frequency: SINAD = signal rms over residual rms."""
    if any(code is None for code in codes):
        raise BenchError(f"the sine gave no valid code at sample {codes.index(None)}")
    count = len(codes)
    if count < 16:
        raise BenchError("too few sine samples")
    basis = [(math.cos(2 * math.pi * cycles * n / count), math.sin(2 * math.pi * cycles * n / count), 1.0)
             for n in range(count)]
    matrix = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
    vector = [sum(b[i] * code for b, code in zip(basis, codes)) for i in range(3)]
    a, b, c = solve3(matrix, vector)
    residual = math.sqrt(sum((code - (a * u + b * v + c)) ** 2 for (u, v, _), code in zip(basis, codes)) / count)
    signal = math.hypot(a, b) / math.sqrt(2)
    if residual == 0:
        raise BenchError("the sine fit left no residual")
    sinad = 20 * math.log10(signal / residual)
    return (sinad - 1.76) / 6.02, sinad


def staircase_bench(folder):
    params = characterise(folder)
    image = build_model(folder)
    freezes = os.path.join(folder, "staircase_model.freezes")
    print("noise for the model's staircase: off")
    model = model_codes(folder, image, without_noise(folder, params), staircase_levels(), "staircase_model",
                        residues=freezes)
    model_residues = residue_errors(read_freezes(freezes, len(model)))
    rows, worst, table = transistor_staircase(folder)
    worst_agreement = agreement([code for _, code, _ in rows], model)
    transistor_residues = residue_errors(measure.freeze_residues(table, **measure.STAIRCASE_FREEZE))
    differences, worst_residue = measure.residue_agreement(transistor_residues, model_residues)
    for (level, code, ideal), model_code, ours, theirs, difference in zip(rows, model, transistor_residues,
                                                                         model_residues, differences):
        print(f"level {level:2d} ideal {ideal:3d} transistors {code:3d} model {model_code:3d}"
              f" residue at the flash freeze transistors {ours:+.3f} model {theirs:+.3f}"
              f" difference {difference:+.3f} LSB")
    transistor_trips = measure.trip_points(table, measure.STAIRCASE_TRIPS_AT, measure.RAMP_SLOW)
    for (name, ours), (_, theirs) in zip(transistor_trips, model_trip_points(params)):
        print(f"trip point {name} transistors {ours:.5f} V model {theirs:.5f} V"
              f" difference {(theirs - ours) * 1e3:+.2f} mV")
    print(f"code_error_lsb = {worst}")
    print(f"model_agreement_lsb = {worst_agreement}")
    print(f"residue_agreement_lsb = {worst_residue:.3f}")


def stepped_linearity(folder, image, params, low=0, high=CODES - 1):
    """DNL and INL of the ramp's levels, each stepped from the baseline as a held peak arrives (design review FL11)."""
    levels = ramp_levels(RAMP_STEPS, low, high)
    return linearity(model_codes(folder, image, params, levels, "ramp", baseline=BASELINE), RAMP_STEPS, low, high)


def ordered_linearity(folder, image, params, low=0, high=CODES - 1):
    """DNL and INL of the ramp's levels in rising order, each conversion starting from the one before."""
    levels = ramp_levels(RAMP_STEPS, low, high)
    return linearity(model_codes(folder, image, params, levels, "ordered"), RAMP_STEPS, low, high)


def linearity_bench(folder):
    params = characterise(folder)
    image = build_model(folder)
    static = without_noise(folder, params)
    print("noise for dnl and inl: off")
    print(f"levels stepped from {BASELINE} V held for {REST_NS} ns, {RAMP_STEPS} a code")
    dnl, inl, width = stepped_linearity(folder, image, static)
    ordered_dnl, ordered_inl, _ = ordered_linearity(folder, image, static)
    print(f"mean code width {width:.4f} LSB")
    print(f"dnl_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"inl_lsb = {max(abs(value) for value in inl):.4f}")
    print(f"dnl_ordered_lsb = {max(abs(value) for value in ordered_dnl):.4f}")
    print(f"inl_ordered_lsb = {max(abs(value) for value in ordered_inl):.4f}")
    noise = noise_rms(params)
    if noise == 0:
        print(f"noise for enob: none, since {params} gives noise_rms = 0, so the enob leaves out noise")
    else:
        print(f"noise for enob: {noise * 1e3:.4f} mV rms ({noise / LSB:.3f} LSB) at the input from {params}, "
              f"drawn at each start with seed {NOISE_SEED}")
    for note in noise_notes(params):
        print(f"noise for enob: {note}")
    bits, sinad = enob(model_codes(folder, image, params, sine_levels(), "sine", seed=NOISE_SEED))
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob_bits = {bits:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["staircase", "linearity"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.bench == "staircase":
            staircase_bench(folder)
        else:
            linearity_bench(folder)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
