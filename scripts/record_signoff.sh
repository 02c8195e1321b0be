#!/usr/bin/env bash
# Keeps the tables of a `make signoff` under runs/signoff/, with the commit and core that made them.
# usage: scripts/record_signoff.sh BUILD TREE MODEL_RUN MODEL_TREE MODEL_COMMAND
set -euo pipefail
build=$1
tree=$2
model_run=$3
model_tree=$4
model_command=$5

fail() { echo "record-signoff: $*" >&2; exit 1; }

# commit and state of a work tree, records excluded
describe() {
  local prefix=$1 folder=$2 head changed
  head=$(git -C "$folder" rev-parse HEAD) || return 1
  echo "${prefix}commit $head"
  # no index refresh, so that a clone that is only read stays untouched
  changed=$(GIT_OPTIONAL_LOCKS=0 git -C "$folder" status --porcelain -- . ':(exclude)runs') || return 1
  if [[ -n $changed ]]; then
    echo "${prefix}tree changed from that commit:"
    sed 's/^/  /' <<< "$changed"
  else
    echo "${prefix}tree clean"
  fi
}

# signoff leaves the extraction of a drawn cell and the schematic of every other
comparator_core() {
  if [[ -f $1/netlists/epc.spice ]]; then echo extracted
  elif [[ -f $1/netlists/epc.schematic.spice ]]; then echo schematic
  else return 1
  fi
}

# everything must be there before the old records go
for name in descant epc; do
  for file in spec/table.md spec/values.csv report.json; do
    [[ -f $build/signoff/$name/$file ]] || fail "$build/signoff/$name/$file is missing"
  done
done
[[ -f $model_run/model_parameters.json ]] || fail "$model_run/model_parameters.json is missing"
# the model run's folder is OUT/spec/model/CORNER
model_core=$(comparator_core "$model_run/../../..") || fail "$model_run/../../../netlists holds no netlist of epc"
describe "" "$tree" > /dev/null || fail "$tree is not a git work tree"
describe "" "$model_tree" > /dev/null || fail "$model_tree is not a git work tree"

for name in descant epc; do
  from=$build/signoff/$name
  to=runs/signoff/$name
  rm -rf "$to"
  mkdir -p "$to"
  cp "$from/spec/table.md" "$from/spec/values.csv" "$to/"

  core=$(comparator_core "$from") || fail "$from/netlists holds no netlist of epc"
  verdict=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["verdict"])' "$from/report.json") \
    || fail "no verdict in $from/report.json"

  blocks=()
  for netlist in "$from"/netlists/*.spice; do
    cell=$(basename "$netlist" .spice)
    if [[ $cell == *.schematic ]]; then blocks+=("${cell%.schematic} schematic"); else blocks+=("$cell extracted"); fi
  done

  {
    describe "" "$tree"
    echo "command: make signoff"
    echo "verdict: $verdict"
    echo "comparator core: $core"
    echo "blocks: $(IFS=,; echo "${blocks[*]}" | sed 's/,/, /g')"
  } > "$to/source.txt"

  # every run's own figures, one line a run, from its command or deck log
  for folder in "$from"/spec/*/*/; do
    run=${folder%/}
    log=$run/command.log
    [[ -f $log ]] || log=$run/run.log
    [[ -f $log ]] || fail "$run has no log"
    figures=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+ *$' "$log" | sed 's/ = /=/' | paste -sd ' ' || true)
    echo "$(basename "$(dirname "$run")") $(basename "$run"): ${figures:-no figures}"
  done > "$to/runs.txt"
done

# the model at tt on nominal devices, which the datasheet rebuilds for its spectrum and linearity
cp "$model_run/model_parameters.json" runs/signoff/descant/model_tt.json
{
  describe "model " "$model_tree"
  echo "model command: $model_command"
  echo "model comparator core: $model_core"
} >> runs/signoff/descant/source.txt

echo "record-signoff: runs/signoff/descant and runs/signoff/epc from $build/signoff"
