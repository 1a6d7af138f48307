#!/bin/sh
# Installs what the build and the tests use on a fresh machine
set -eu

missing=""
for tool in make rsync patch; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
command -v prlimit >/dev/null 2>&1 || missing="$missing util-linux"
if [ -n "$missing" ]; then
    apt-get update -qq
    apt-get install -y -qq $missing
fi

for tool in magic xschem klayout ngspice tclsh signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2"; exit 1; }

python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest

# CACE 2.13.0 in its own environment under build/
sh cace/setup.sh

# xschem writes no netlist where HOME has no .xschem folder.
mkdir -p "$HOME/.xschem"
