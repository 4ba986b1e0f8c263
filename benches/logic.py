"""Logic bench: dawpa_logic around the real-number model with the design parameters, in Icarus."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/dawpa_model.sv", "benches/logic.sv", "rtl/dawpa_logic.sv"]
PARAMETERS = "model/ideal.txt"


class BenchError(Exception):
    pass


def failure_count(output):
    counts = re.findall(r"^failures = (.*)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the bench printed {len(counts)} failure counts instead of one")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"the failure count {counts[0]!r} is no number")
    return int(counts[0])


def run(folder):
    image = os.path.join(folder, "logic.vvp")
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    parameters = os.path.join(ROOT, PARAMETERS)
    result = subprocess.run(["vvp", "-N", image, f"+params={parameters}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print("".join(line for line in output.splitlines(keepends=True) if not line.startswith("failures = ")), end="")
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")
    return failure_count(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-")
    try:
        failures = run(folder)
    except BenchError as error:
        print(f"error: {error}")
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
