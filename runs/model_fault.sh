#!/usr/bin/env bash
# Runs the model bench at every corner of signoff/wardref.toml on the clean project and on a copy that carries the
# planted follower slip, on the extracted layout, and writes runs/model_fault.txt. Run from the project's root.
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
out=$root/runs/model_fault.txt
corners=tt,ss_cold,ff_hot,ss_cold_low_rc
trap 'rm -rf "$work"' EXIT

model_run() {
    local name=$1 folder=$2
    echo "## $name"
    (cd "$folder" && make netlists layout > /dev/null 2>&1 || echo "netlists or layout failed"
     signoff sim signoff/wardref.toml model --corner $corners --out "$work/run_$name" 2>&1 |
         grep -v "^Not a sign-off" | sed -E 's/: op_[^ ]*(, op_[^ ]*)*, bias_[^ ]*(, bias_[^ ]*)*,/:/')
    echo
}

{
    echo "Written by runs/model_fault.sh, $(date -u +%F). Extracted layout, model bench at $corners."
    echo
    model_run clean "$root"

    mkdir -p "$work/slip"
    git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -C "$work/slip" -xf -
    (cd "$work/slip" && patch -s -p1 < "$root/tests/faults/follower_widened.patch") || echo "patch failed"
    model_run follower_widened "$work/slip"
} > "$out"
cat "$out"
