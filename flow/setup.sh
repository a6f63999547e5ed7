#!/bin/bash
# Project set-up, run by the make targets that need it: a venv in build/venv with the Python packages
# the flow imports (matplotlib for the datasheet plots, cace for the CACE cross-check).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
venv=$root/build/venv
if [ -x "$venv/bin/python" ] && "$venv/bin/python" -c "import matplotlib, cace" 2>/dev/null; then exit 0; fi
py=$(command -v python3.11 || command -v python3)
echo "setup: creating $venv with $($py --version) (matplotlib, cace)"
rm -rf "$venv"
"$py" -m venv "$venv"
"$venv/bin/pip" install -q --upgrade pip >/dev/null
"$venv/bin/pip" install -q matplotlib cace
"$venv/bin/python" -c "import matplotlib, cace" || { echo "ERROR: venv set-up failed" >&2; exit 1; }
