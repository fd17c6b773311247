#!/usr/bin/env bash
# run one CI stage, append its wall time to build/stage_times.md, keep its exit code
name="$1"; shift
mkdir -p build
[ -f build/stage_times.md ] || printf '| stage | wall s |\n|---|---|\n' > build/stage_times.md
t0=$(date +%s.%N)
"$@"; rc=$?
t1=$(date +%s.%N)
printf '| %s | %.1f |\n' "$name" "$(echo "$t1 - $t0" | bc)" >> build/stage_times.md
exit $rc
