import os
import re
import subprocess
import sys

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "cpu_time.py")
LINE = re.compile(r"^Total CPU time \(seconds\) = (\S+)$", re.M)


def run(*argv):
    return subprocess.run([sys.executable, TOOL, *argv], capture_output=True, text=True)


def test_counts_the_child_cpu():
    result = run(sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass")
    assert result.returncode == 0
    seconds = float(LINE.findall(result.stdout)[-1])
    assert 0.35 < seconds < 2.0


def test_passes_the_exit_code_and_still_prints_the_time():
    result = run("sh", "-c", "echo figure = 1; exit 3")
    assert result.returncode == 3
    assert result.stdout.startswith("figure = 1\n")
    assert len(LINE.findall(result.stdout)) == 1


def test_no_command_fails():
    result = run()
    assert result.returncode == 2
    assert not LINE.findall(result.stdout)
