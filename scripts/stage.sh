#!/usr/bin/env bash
# run one CI stage, append its wall time to build/stage_times.md, keep its exit code
name="$1"; shift
mkdir -p build
[ -f build/stage_times.md ] || printf '| stage | wall s |\n|---|---|\n' > build/stage_times.md
t0=$(date +%s.%N)
"$@"; rc=$?
t1=$(date +%s.%N)
awk -v n="$name" -v a="$t0" -v b="$t1" 'BEGIN { printf "| %s | %.1f |\n", n, b - a }' >> build/stage_times.md
exit $rc
