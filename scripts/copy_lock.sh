#!/bin/sh
# Copies the locked sign-off files into the project unchanged
set -eu
cd "$(dirname "$0")/.."
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
