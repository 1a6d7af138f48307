#!/usr/bin/env bash
# Isolation and K_min of the LNA without its neutralisation pair, beside the clean figures, at every corner
set -euo pipefail
cd "$(dirname "$0")/.."

corners=$(python3 -m lomprim.config signoff/lna.toml)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# signoff runs a fault on its named row alone, so the stretch K row needs its own run on a patched copy.
copy=$work/lomprim
mkdir -p "$copy"
git ls-files -co --exclude-standard | rsync -a --files-from=- . "$copy"
patch -d "$copy" -p1 -s < tests/faults/no_neutralisation.patch
make -C "$copy" -s -j3 all > "$work/build.log" 2>&1 || { cat "$work/build.log"; exit 1; }

figures() {
    local root=$1 out=$2 text
    text=$(cd "$root" && signoff sim signoff/lna.toml ac sparam --corner "$corners" --samples 0 -j 3 --out "$out" 2>&1) || true
    echo "$text" | grep -E '^(ac|sparam) ' || { echo "$text"; echo "no_neutralisation: no figures from $root" >&2; return 1; }
}

figure() {
    echo "$1" | sed -n "s/^$2 $3: .*\b$4=\([^,]*\).*/\1/p"
}

clean=$(figures . "$work/clean")
patched=$(figures "$copy" "$work/patched")

# One line a corner, with CN and without
status=0
for corner in ${corners//,/ }; do
    values=()
    for bench_figure in "ac s12_db" "sparam k_min"; do
        set -- $bench_figure
        values+=("$(figure "$clean" "$1" "$corner" "$2")" "$(figure "$patched" "$1" "$corner" "$2")")
    done
    for found in "${values[@]}"; do
        [ -n "$found" ] || { echo "no_neutralisation: a figure is missing at $corner" >&2; status=1; continue 2; }
    done
    echo "at $corner: isolation ${values[0]} dB with CN, ${values[1]} dB without; K_min ${values[2]} with CN, ${values[3]} without"
done
exit $status
