#!/bin/sh
# Runs balance.sp at typical and fails unless the stand-in balances.
# The kit diodes' imbalance is printed for the record and not judged.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/junction"
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined"
mkdir -p "$out"

if [ ! -d "$kit" ]; then
    echo "junction balance: no kit models in $kit"
    exit 1
fi

{
    echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for file in continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
                continuous/parameters_cap_nom.spice continuous/models_global.spice \
                continuous/models_diodes.spice corners/tt.spice; do
        echo ".include $kit/$file"
    done
} > "$out/models.spice"
cp "$root/tests/junction/balance.sp" "$out/balance.sp"

(cd "$out" && ngspice -b balance.sp) > "$out/balance.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    tail -20 "$out/balance.log"
    echo "junction balance: ngspice exited $status"
    exit 1
fi

value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$out/balance.log"
}
pw=$(value pw2dn_imbalance_a)
ps=$(value ps2dn_imbalance_a)
standin=$(value standin_imbalance_a)
swing=$(value standin_rms_a)
for figure in "$pw" "$ps" "$standin" "$swing"; do
    case "$figure" in
        ""|*[!0-9eE.+-]*)
            tail -20 "$out/balance.log"
            echo "junction balance: a figure is missing or not a number"
            exit 1
            ;;
    esac
done

echo "kit pw2dn, 30 um2 at 0.8 V reverse: $pw A that does not leave the other terminal"
echo "kit ps2dn, 80 um2 at 0.8 V reverse: $ps A that does not leave the other terminal"
echo "capacitor stand-in: $standin A of $swing A rms through it"

# the stand-in must balance to 1 pA, and must carry current, so an open deck can't pass
awk -v imbalance="$standin" -v swing="$swing" 'BEGIN { exit !(imbalance < 1e-12 && swing > 1e-12) }' || {
    echo "junction balance: the stand-in does not balance"
    exit 1
}
