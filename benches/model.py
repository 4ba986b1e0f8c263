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


def model_codes(folder, image, params, levels, name):
    levels_path = os.path.join(folder, f"{name}.levels")
    codes_path = os.path.join(folder, f"{name}.codes")
    with open(levels_path, "w") as handle:
        handle.writelines(f"{level:.9f}\n" for level in levels)
    run(["vvp", "-N", image, f"+params={params}", f"+levels={levels_path}", f"+codes={codes_path}",
         f"+period={PERIOD_NS}"], folder, f"{name}.log")
    return read_codes(codes_path, len(levels))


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
    rows, worst = measure.staircase(measure.read_table(os.path.join(folder, "staircase.txt")), **measure.STAIRCASE)
    return rows, worst


def agreement(transistor, model):
    """Worst difference between model and transistor codes, level by level."""
    if len(transistor) != len(model):
        raise BenchError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    for level, code in enumerate(model):
        if code is None:
            raise BenchError(f"the model gave no valid code at level {level}")
    return max(abs(a - b) for a, b in zip(transistor, model))


def ramp_levels(steps=RAMP_STEPS):
    return [0.3 + (index + 0.5) / steps * LSB for index in range(CODES * steps)]


def linearity(codes, steps=RAMP_STEPS):
    """DNL of codes 1 to 254 from a ramp's histogram against their mean width, and INL at their lower transitions."""
    if any(code is None for code in codes):
        raise BenchError(f"the ramp gave no valid code at step {codes.index(None)}")
    if any(b < a for a, b in zip(codes, codes[1:])):
        drop = next(index for index, (a, b) in enumerate(zip(codes, codes[1:])) if b < a)
        print(f"note: the ramp's code falls at step {drop + 1}")
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    inner = counts[1:CODES - 1]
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
    model = model_codes(folder, image, params, staircase_levels(), "staircase_model")
    rows, worst = transistor_staircase(folder)
    worst_agreement = agreement([code for _, code, _ in rows], model)
    for (level, code, ideal), model_code in zip(rows, model):
        print(f"level {level:2d} ideal {ideal:3d} transistors {code:3d} model {model_code:3d}")
    print(f"code_error_lsb = {worst}")
    print(f"model_agreement_lsb = {worst_agreement}")


def linearity_bench(folder):
    params = characterise(folder)
    image = build_model(folder)
    dnl, inl, width = linearity(model_codes(folder, image, params, ramp_levels(), "ramp"))
    print(f"mean code width {width:.4f} LSB")
    print(f"dnl_lsb = {max(abs(value) for value in dnl):.4f}")
    print(f"inl_lsb = {max(abs(value) for value in inl):.4f}")
    bits, sinad = enob(model_codes(folder, image, params, sine_levels(), "sine"))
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
