#!/usr/bin/env bash
# Run the unit tests, the build with the test block beside it, the kit reference, the timed check of
# etl_pdly2_1, signoff and the documents' check against its run, print the faults that no single vector
# detects, and print the wall time and cores of each stage.
set -u
make=${1:-make}
status=0
mkdir -p build
table=build/stages.txt
: > "$table"
cores=$(nproc)

# Each stage runs in a subshell whose last word is bash's times, so that the user and system time of
# every process that the stage waited for is its core time.
stage() {
  local name=$1 threads=$2; shift 2
  local start=$(date +%s)
  local clock=build/stage_$name.times
  echo "== stage $name on $threads cores: $*"
  ( "$@"; code=$?; times > "$clock"; exit $code )
  local code=$?
  local core=$(awk 'NR == 2 { total = 0; for (field = 1; field <= 2; field++) { split($field, part, "m");
    sub("s", "", part[2]); total += part[1] * 60 + part[2] } printf "%.1f", total }' "$clock")
  printf '%-10s %5ds  %2d cores  exit %d  %6s core-seconds\n' "$name" $(( $(date +%s) - start )) "$threads" \
    "$code" "${core:-unread}" >> "$table"
  return $code
}

stage venv 1 $make venv || status=1
[ $status -eq 0 ] && { stage unit 1 $make unit || status=1; }
rm -f build/char/ledger.tsv
[ $status -eq 0 ] && { stage gds 1 $make gds || status=1; }

# the block flow beside the characterisation, which keeps every core
if [ $status -eq 0 ]; then
  block_cores=$(sed -n 's/^export NUM_CORES *= *\([0-9]*\).*/\1/p' block/config.mk)
  [ -n "$block_cores" ] || { echo "stages: block/config.mk sets no NUM_CORES" >&2; exit 1; }
  [ "$cores" -gt 4 ] || block_cores=1
  echo "== block flow in the background on $block_cores cores, output in build/block_flow.txt"
  stage block "$block_cores" $make block BLOCK_CORES=$block_cores > build/block_flow.txt 2>&1 &
  block_pid=$!
  stage build "$cores" $make all || status=1
  wait $block_pid || { status=1; echo "== block flow failed, its output ends:"; }
  tail -n 25 build/block_flow.txt
fi
[ $status -eq 0 ] && { stage reference "$cores" $make reference || status=1; }
[ $status -eq 0 ] && { stage timed 4 $make check-timed || status=1; }
[ $status -eq 0 ] && { stage signoff "$cores" signoff run signoff/etlay.toml || status=1; }
if [ -d build/signoff/etlay/spec/faults_dlyt2 ]; then
  echo "== faults that no single vector detects"
  build/venv/bin/python -m etlay.faults.report etl_dlyt2_1 --misses || status=1
fi
[ $status -eq 0 ] && { stage docs 1 $make docs-check || status=1; }

echo "== stage times (block and build run side by side)"
cat "$table"
echo "== characterisation core-seconds (ngspice runs of this build), and each stage beside its budget"
build/venv/bin/python -m etlay.characterize.budget --stages "$table" || status=1
echo "== pending"
cat signoff/pending
exit $status
