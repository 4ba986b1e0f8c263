import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_logic_bench(tmp_path):
    image = str(tmp_path / "logic_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "tests/logic/dawpa_logic_tb.sv"),
                    os.path.join(ROOT, "rtl/dawpa_logic.sv")], check=True)
    result = subprocess.run(["vvp", "-N", image], capture_output=True, text=True, check=True)
    found = re.search(r"^logic failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    assert int(found.group(1)) == 0, result.stdout
