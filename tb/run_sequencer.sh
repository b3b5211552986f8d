#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/rtl}")
image=$out/vco_sequencer_model_tb.vvp
log=$out/vco_sequencer_model_tb.log

mkdir -p "$out" || exit 1
rm -f "$image" "$log"
cd "$root" || exit 1

# BUILD
"${IVERILOG:-iverilog}" -g2012 -Wall -I tb -s vco_sequencer_model_tb -o "$image" \
  tb/vco_sequencer_model_tb.sv rtl/vco_sequencer.sv model/vco_model.sv || exit 1

# RUN
# The model opens its parameter file by a path from the project's root, so vvp
# runs there and only the image and the log go to OUTDIR.
"${VVP:-vvp}" -n "$image" > "$log" 2>&1
status=$?
grep '^FAIL' "$log" | head -n 20 >&2
if [ "$status" -ne 0 ]; then
  echo "vvp exited with $status, see $log" >&2
  exit 1
fi
if ! grep -q '\$finish called' "$log"; then
  echo "the simulation ended without \$finish, see $log" >&2
  exit 1
fi

# RESULTS
# Failed checks are left to the numbers, and only a missing line fails the run.
for name in checks failures reset_unknowns; do
  if [ "$(grep -cE "^$name = [0-9]+$" "$log")" -ne 1 ]; then
    echo "no single '$name = N' line in $log" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+$" "$log"
done
