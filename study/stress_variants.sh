#!/usr/bin/env bash
# stress bench variants of findings R6 and V5; each report is kept in build/stress-study
set -eu
cd "$(dirname "$0")/.."
out=build/stress-study
jobs=${JOBS:-2}
mkdir -p "$out"

# name, corner and the bench's environment
variants="
no_square ff_hot STRESS_INPUT=sine_plus_minus
no_square ff_cold STRESS_INPUT=sine_plus_minus
cb_plus15 ff_hot STRESS_CB_SCALE=1.15
cb_plus15 ff_cold STRESS_CB_SCALE=1.15
cb_minus15 ff_hot STRESS_CB_SCALE=0.85
cb_minus15 ff_cold STRESS_CB_SCALE=0.85
plus_dc ss_cold STRESS_INPUT=plus
"

# one configuration per variant, so that the runs keep apart folders
run() {
    local name=$1 corner=$2 key=${3%%=*} value=${3#*=}
    local config=$out/stress_${name}_$corner.toml
    printf 'include = "signoff/sampler.toml"\nname = "stress_%s_%s"\n' "$name" "$corner" > "$config"
    env "$key=${value//_/ }" signoff sim "$config" stress --corner "$corner" > "$out/$name.$corner.sim" 2>&1
    cp "build/signoff/stress_${name}_$corner.sim.stress/spec/stress/$corner/command.log" "$out/$name.$corner.txt"
}
export -f run
export out

echo "$variants" | grep . | xargs -P "$jobs" -L 1 bash -c 'run "$@"' _
grep -H -E '^(vmax_v|vbody_fwd_v|vbody_fwd_p_v) =' "$out"/*.txt
