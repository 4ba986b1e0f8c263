#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

work=${1:-build/flow}
case "$work" in
    *..*) echo "error: the flow's work folder must not climb out of build/"; exit 1 ;;
    build/*) ;;
    *) echo "error: the flow's work folder must lie under build/, not $work"; exit 1 ;;
esac
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not hold the OpenROAD flow"
    exit 1
fi
for tool in yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done

# start afresh, because the flow's make does not see a changed SDC or setting
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
# short TMPDIR, because abc can hang under a long one where TERM is unset
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "error: the OpenROAD flow failed, see $work/flow.log"
    exit 1
fi
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { for (field = 1; field <= 2; field++) { split($field, part, "m"); cpu += part[1] * 60 + part[2] }; printf "%.1f", cpu / 60 }' "$work/times.txt")
echo "flow took $(( $(date +%s) - start )) s and $cpu CPU-minutes, log in $work/flow.log"

python3 flow/report.py "$work"
