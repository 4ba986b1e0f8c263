"""Runs a command bench and prints the CPU time of everything it started, in the form the CPU report reads."""

import resource
import subprocess
import sys


def main(argv):
    if not argv:
        print("error: no command")
        return 2
    code = subprocess.run(argv).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Total CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.2f}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
