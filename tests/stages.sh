#!/usr/bin/env bash
# Run the unit tests, the build, the kit reference, signoff and the documents' check against its run,
# and print the wall time of each stage.
set -u
make=${1:-make}
status=0
declare -a rows

stage() {
  local name=$1; shift
  local start=$(date +%s)
  echo "== stage $name: $*"
  "$@"
  local code=$?
  rows+=("$(printf '%-10s %5ds  exit %d' "$name" $(( $(date +%s) - start )) "$code")")
  return $code
}

stage venv $make venv || status=1
[ $status -eq 0 ] && { stage unit $make unit || status=1; }
rm -f build/char/ledger.tsv
[ $status -eq 0 ] && { stage build $make all || status=1; }
[ $status -eq 0 ] && { stage reference $make reference || status=1; }
[ $status -eq 0 ] && { stage signoff signoff run signoff/etlay.toml || status=1; }
[ $status -eq 0 ] && { stage docs $make docs-check || status=1; }

echo "== stage times"
printf '%s\n' "${rows[@]}"
echo "== characterisation core-seconds (ngspice runs of this build)"
build/venv/bin/python -m etlay.characterize.budget || status=1
echo "== pending"
cat signoff/pending
exit $status
