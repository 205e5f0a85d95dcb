#!/usr/bin/env bash
# Reruns the design failures of doc/ on a copy of the project and writes runs/design_failures.txt.
# Each variant is the failed first choice, applied by sed to a copy of a schematic. Run from the project's root.
set -uo pipefail
root=$(pwd)
work=$(mktemp -d)
out=$root/runs/design_failures.txt
trap 'rm -rf "$work"' EXIT

variant() {
    local name=$1 cell=$2 edit=$3
    shift 3
    rm -rf "$work/$name"
    mkdir -p "$work/$name"
    git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -C "$work/$name" -xf -
    sed -i "$edit" "$work/$name/xschem/$cell.sch"
    echo "## $name: sed '$edit' on $cell"
    (cd "$work/$name" && make netlists > /dev/null 2>&1 || echo "netlists failed"
     for corner in "$@"; do signoff sim signoff/wardref.toml "${bench}" --corner "$corner" 2>&1 | grep -v "^Not a sign-off"; done)
    echo
}

{
    echo "Written by runs/design_failures.sh, $(date -u +%F). Schematic runs at the corners named."
    echo
    bench=idd variant core_ratio_12 wardref_core '253s/W=14/W=24/;271s/W=14/W=24/' tt
    bench=function variant minimum_pfet_switches wardref_vgen '69s/W=3/W=1/;70s/L=0.25/L=0.15/;195s/W=3/W=1/;196s/L=0.25/L=0.15/' ff_hot
    bench=startup variant no_pc_kick wardref_startup '27s/lab=K/lab=VSS/' tt ss_cold ff_hot
    bench=drift variant follower_for_flat_ngspice wardref_vgen '159s/W=3.25/W=3.5/;177s/W=3.25/W=3.5/' tt ss_cold ff_hot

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
