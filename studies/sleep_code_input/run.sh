#!/usr/bin/env bash
# Sleep with the code bits held high: a gate input, a bare transmission gate and the extracted
# bijou_mux2_1 and bijou_xor2_1, at tt and ss
set -euo pipefail

study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../.." && pwd)
run_folder="$root/build/studies/sleep_code_input"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export PDK_ROOT
export PDK=ihp-sg13g2
spiceinit="$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"
[ -f "$spiceinit" ] || { echo "no $spiceinit" >&2; exit 1; }
# the mux and the xor as signoff extract writes them, after make extract
for cell in bijou_mux2_1 bijou_xor2_1; do
    [ -f "$root/build/extracted/$cell.spice" ] || { echo "no $root/build/extracted/$cell.spice; run make extract" >&2; exit 1; }
done

# corner name, model section, temperature, supply
corners=("tt mos_tt 25 1.2" "ss mos_ss 125 1.08")

# Rewrite one line of the deck and fail unless it was there exactly once.
replace_once() {
    local file=$1 old=$2 new=$3
    local count
    count=$(grep -cxF "$old" "$file" || true)
    [ "$count" -eq 1 ] || { echo "$file: '$old' found $count times" >&2; exit 1; }
    sed -i "s|^${old}\$|${new}|" "$file"
}

status=0
for corner in "${corners[@]}"; do
    read -r name section temperature supply <<<"$corner"
    folder="$run_folder/$name"
    mkdir -p "$folder"
    cp "$spiceinit" "$folder/.spiceinit"
    cp "$root/build/extracted/bijou_mux2_1.spice" "$root/build/extracted/bijou_xor2_1.spice" "$folder/"

    for deck in code_into_gate code_into_pass_gate code_into_mux code_into_xor; do
        cp "$study/$deck.sp" "$folder/$deck.sp"
        replace_once "$folder/$deck.sp" ".lib cornerMOSlv.lib mos_tt" ".lib cornerMOSlv.lib $section"
        replace_once "$folder/$deck.sp" ".temp 25" ".temp $temperature"
        replace_once "$folder/$deck.sp" ".param supply = 1.2" ".param supply = $supply"

        if ! (cd "$folder" && ngspice -b "$deck.sp" >"$deck.log" 2>&1); then
            echo "$name $deck: ngspice failed, see $folder/$deck.log" >&2
            status=1
            continue
        fi

        # every .meas of the deck must come back as a number
        for measure in $(awk '$1 == ".meas" { print $3 }' "$folder/$deck.sp"); do
            line=$(grep -m 1 -E "^${measure} += +[-+0-9.eE]+\$" "$folder/$deck.log" || true)
            if [ -z "$line" ]; then
                echo "$name $deck: no value for $measure, see $folder/$deck.log" >&2
                status=1
                continue
            fi
            echo "$name $deck $line" | tr -s ' '
        done
    done
done
exit $status
