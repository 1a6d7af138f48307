#!/bin/sh
# CACE in its own virtual environment under build/, quick when already installed
set -eu
cd "$(dirname "$0")/.."

venv=build/venv-cace
stamp=$venv/requirements.txt

cmp -s cace/requirements.txt "$stamp" 2>/dev/null && exit 0

rm -rf "$venv"
python3 -m venv "$venv"
# An empty HOME keeps any user pip configuration out of the install.
home=$(mktemp -d)
status=0
HOME=$home "$venv/bin/python" -m pip install -q --no-cache-dir --disable-pip-version-check -r cace/requirements.txt \
    || status=$?
rm -rf "$home"
[ "$status" -eq 0 ] || { echo "cace/setup.sh: pip install failed"; exit 1; }
"$venv/bin/python" -c "import cace, matplotlib, PIL, yaml" || { echo "cace/setup.sh: cace does not import"; exit 1; }
cp cace/requirements.txt "$stamp"
echo "cace     $venv ($("$venv/bin/python" -c 'from cace.__version__ import __version__; print(__version__)'))"
