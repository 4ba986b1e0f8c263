import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402


def bench_lines():
    """The loop bench's probe elements, sweep and return-ratio lines for stage 1."""
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        text = handle.read()
    found = {}
    for key, pattern in (("vprobe", r"^vprobe1 .*$"), ("iprobe", r"^iprobe1 .*$"), ("sweep", r"^ac dec .*$"),
                         ("tv", r"^\s*let tv = .*$"), ("ib", r"^\s*let ib = .*$"), ("ti", r"^\s*let ti = .*$")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise AssertionError(f"benches/loop.sp has no line for {key}")
        found[key] = match.group(0).strip().replace("$k", "1")
    return found


def known_margin():
    """Crossover and phase margin of the test loop, from its equations."""
    def loop(frequency):
        s = 2j * math.pi * frequency
        first = 1e-3 * 100e3 / (1 + s * 100e3 * 159.155e-12)
        second = 1e-3 * 10e3 / (1 + s * 10e3 * 1.98944e-12)
        load = 1 / (1 / 2e3 + s * 1e-12)
        return first * second * load / (1e3 + load) * 0.5
    low, high = 1e4, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def run_probe(tmp_path, lines):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    with open(os.path.join(ROOT, "tests", "cases", "loop_probe.sp")) as handle:
        circuit = handle.read()
    deck = circuit + f"""{lines['vprobe']}
{lines['iprobe']}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
alter @vprobe1[acmag] = 1
{lines['sweep']}
{lines['tv']}
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loopv.txt tv_re tv_im
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
{lines['sweep']}
{lines['ib']}
{lines['ti']}
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loopi.txt ti_re ti_im
.endc
.end
"""
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = measure.merge_tables(measure.read_table(str(tmp_path / "loopv.txt")),
                                 measure.read_table(str(tmp_path / "loopi.txt")))
    return measure.phase_margin(table)


def test_loop_probe_known_margin(tmp_path):
    crossover, margin = run_probe(tmp_path, bench_lines())
    expected_crossover, expected_margin = known_margin()
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_loop_probe_swapped_sign_misses(tmp_path):
    lines = bench_lines()
    name, value = lines["ti"].split("=", 1)
    lines["ti"] = f"{name}= -({value.strip()})"
    _, margin = run_probe(tmp_path, lines)
    assert abs(margin - known_margin()[1]) > 2
