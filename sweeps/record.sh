#!/usr/bin/env bash
# Runs one signoff sim and keeps, under runs/NAME/, what it printed, its tables and the source it ran.
# A sweep that fails is kept too: its exit status is written beside the commit.
set -u
name=$1
shift
runs=runs/$name
out=build/sweeps/$name
rm -rf "$runs" "$out"
mkdir -p "$runs"

changed=$(git status --porcelain -- . ':(exclude)runs')
{
  echo "commit $(git rev-parse HEAD)"
  if [[ -n $changed ]]; then echo "tree changed from that commit:"; echo "$changed"; else echo "tree clean"; fi
  echo "command: signoff sim $* --out $out"
} > "$runs/source.txt"

signoff sim "$@" --out "$out" > "$runs/sim.log" 2>&1
status=$?
echo "signoff sim exit status $status (non-zero while a row of the bench is unmeasured, see sim.log)" >> "$runs/source.txt"

# deck and command benches with rows leave their tables; the comparator curve has none
for table in table.md values.csv; do
  [[ -f $out/spec/$table ]] && cp "$out/spec/$table" "$runs/"
done
echo "$name: signoff sim exited $status, record in $runs"
