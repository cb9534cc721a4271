#!/usr/bin/env bash
# Each block's shortest bench at the crossings of process, supply, temperature and passives.
set -euo pipefail
cd "$(dirname "$0")/../.."
config=signoff/crossings/kite_crossings.toml
out=build/crossings
mkdir -p "$out"

# CROSSINGS
crossings=(
  "slow_fast_passives temp=0,85"
  "fast_slow_passives temp=0,85"
  "slow_cold vdd=1.32"
  "fast_hot vdd=1.08"
)

# RUNS
jobs=()
for crossing in "${crossings[@]}"; do
  read -r corner at <<<"$crossing"
  name=${corner}_${at//[=,.]/_}
  jobs+=("startup $corner $at $name")
  jobs+=("stress $corner $at $name")
  jobs+=("cdac $corner $at $name")
  jobs+=("noise $corner $at,speed=0,1 $name")
  jobs+=("metastable $corner $at $name")
  jobs+=("hold $corner $at,speed=0,1 $name")
done
jobs+=("startup slow_cold ramp=50n,100u slow_cold_ramps")
jobs+=("startup fast_hot ramp=50n,100u fast_hot_ramps")

run() {
  read -r bench corner at name <<<"$1"
  local args=()
  IFS=, read -ra settings <<<"$at"
  local current=""
  for setting in "${settings[@]}"; do
    if [[ $setting == *=* ]]; then
      [ -n "$current" ] && args+=(--at "$current")
      current=$setting
    else
      current+=",$setting"
    fi
  done
  args+=(--at "$current")
  signoff sim "$config" "$bench" --corner "$corner" "${args[@]}" -j 1 \
    --out "$out/$bench-$name" >"$out/$bench-$name.log" 2>&1 || echo "failed: $bench $corner $at" >>"$out/failures"
}
export -f run
export config out

# CROSSING_BENCHES narrows the run to some benches, for example after a change to one block.
if [ -n "${CROSSING_BENCHES:-}" ]; then
  selected=()
  for job in "${jobs[@]}"; do
    for bench in $CROSSING_BENCHES; do
      [[ $job == "$bench "* ]] && selected+=("$job")
    done
  done
  jobs=("${selected[@]}")
fi

rm -f "$out/failures"
printf '%s\n' "${jobs[@]}" | xargs -P "${CROSSING_JOBS:-4}" -I{} bash -c 'run "$@"' _ {}
grep -h "^[a-z]* [a-z_]*" "$out"/*.log | grep -v "^row \|^Not a sign-off" || true
if [ -f "$out/failures" ]; then cat "$out/failures"; exit 1; fi
