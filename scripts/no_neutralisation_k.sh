#!/usr/bin/env bash
# K_min of the LNA without its neutralisation pair, beside the clean figure
set -euo pipefail
cd "$(dirname "$0")/.."

corners=tt,slow_hot,fast_cold,slow_cold,fast_hot
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# signoff runs a fault on its named row alone, so the stretch K row needs its own run on a patched copy.
copy=$work/lomprim
mkdir -p "$copy"
git ls-files -co --exclude-standard | rsync -a --files-from=- . "$copy"
patch -d "$copy" -p1 -s < tests/faults/no_neutralisation.patch
make -C "$copy" -s -j3 all > "$work/build.log" 2>&1 || { cat "$work/build.log"; exit 1; }

# Until the LNA is laid out, signoff simulates its schematic.
view=()
python3 -c 'import sys, tomllib
cells = tomllib.load(open("signoff/lna.toml", "rb")).get("cell", [])
sys.exit(0 if any(cell["name"] == "lna" and cell.get("layout") for cell in cells) else 1)' || view=(--schematic)

k_min() {
    local root=$1 out=$2 text
    text=$(cd "$root" && signoff sim signoff/lna.toml sparam "${view[@]}" --corner "$corners" --samples 0 -j 3 --out "$out" 2>&1) || true
    echo "$text" | grep '^sparam ' || { echo "$text"; echo "no_neutralisation_k: no sparam figures from $root" >&2; return 1; }
}

clean=$(k_min . "$work/clean")
patched=$(k_min "$copy" "$work/patched")

# One line a corner: the clean K_min and the one without CN
status=0
for corner in ${corners//,/ }; do
    with=$(echo "$clean" | sed -n "s/^sparam $corner: .*k_min=\([^,]*\).*/\1/p")
    without=$(echo "$patched" | sed -n "s/^sparam $corner: .*k_min=\([^,]*\).*/\1/p")
    if [ -z "$with" ] || [ -z "$without" ]; then
        echo "no_neutralisation_k: no k_min at $corner" >&2
        status=1
        continue
    fi
    echo "K_min at $corner: $with with CN, $without without CN"
done
exit $status
