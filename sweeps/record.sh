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

# which comparator core ran: signoff names the blocks that it simulated from their schematics
if grep -Eq '^Not a sign-off\. Schematic of .*\bepc\b' "$runs/sim.log"; then core=schematic; else core=extracted; fi
grep -q '^Not a sign-off\. Schematic of' "$runs/sim.log" || core="unknown (sim.log names no schematic blocks)"
echo "comparator core: $core" >> "$runs/source.txt"

# deck and command benches with rows leave their tables; the comparator curve has none
for table in table.md values.csv; do
  [[ -f $out/spec/$table ]] && cp "$out/spec/$table" "$runs/"
done
# every run's own figures, one line a run, from its command or deck log
for folder in "$out"/spec/*/*/; do
  run=${folder%/}
  log=$run/command.log
  [[ -f $log ]] || log=$run/run.log
  figures=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+ *$' "$log" 2>/dev/null | sed 's/ = /=/' | paste -sd ' ')
  echo "$(basename "$(dirname "$run")") $(basename "$run"): ${figures:-no figures}"
done > "$runs/runs.txt"

echo "$name: signoff sim exited $status, record in $runs"
