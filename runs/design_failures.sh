#!/usr/bin/env bash
# Reruns the design failures of doc/ on copies of the project and writes runs/design_failures.txt.
# Each case is the failed first choice as a patch (runs/cases/, and the planted switch fault), applied to a copy
# of the project. Schematic runs with the estimated wire loads. Run from the project's root.
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
out=$root/runs/design_failures.txt
trap 'rm -rf "$work"' EXIT

case_run() {
    local name=$1 patch=$2 bench=$3
    shift 3
    mkdir -p "$work/$name"
    git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -C "$work/$name" -xf -
    echo "## $name: $patch"
    (cd "$work/$name" && patch -s -p1 < "$root/$patch" && make netlists > /dev/null 2>&1 || echo "patch or netlists failed"
     for corner in "$@"; do
         signoff sim signoff/wardref.toml "$bench" --corner "$corner" --schematic -D wires=wired 2>&1 | grep -v "^Not a sign-off"
     done)
    echo
}

{
    echo "Written by runs/design_failures.sh, $(date -u +%F). Schematic runs with wire loads at the corners named."
    echo
    case_run core_ratio_12 runs/cases/core_ratio_12.patch idd tt
    case_run minimum_pfet_switches tests/faults/minimum_pfet_switches.patch function ff_hot
    case_run no_pc_kick runs/cases/no_pc_kick.patch startup tt ss_cold ff_hot
    case_run follower_for_flat_ngspice runs/cases/follower_for_flat_ngspice.patch drift tt ss_cold ff_hot

    echo "## tenfold_device: one device ten units wide against one unit, same bias"
    cat > "$work/tenfold.sp" <<DECK
* tenfold device against its unit
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.5
vg g 0 0.35
vgl gl 0 0.2
xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xn10 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4
xl1 d gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.25 l=2
xl10 d gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=32.5 l=2
.control
op
let nfet_ratio = @m.xn10.msky130_fd_pr__nfet_01v8[id] / @m.xn1.msky130_fd_pr__nfet_01v8[id]
let lvt_ratio = @m.xl10.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "nfet_01v8 20/4 over 2/4 = \$&nfet_ratio"
echo "nfet_01v8_lvt 32.5/2 over 3.25/2 = \$&lvt_ratio"
.endc
.end
DECK
    (cd "$work" && ngspice -b tenfold.sp 2>&1 | grep " over ")
} > "$out"
cat "$out"
