#!/usr/bin/env bash
# Machine set-up
set -euo pipefail
cd "$(dirname "$0")/.."

export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export PATH="/root/.cargo/bin:$PATH"

# check the flow's tools
for tool in cargo python3 signoff ngspice magic netgen klayout; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH; this machine cannot build or sign off" >&2
    exit 1
  fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2
  exit 1
fi

# make the Python environment
if [ ! -x .venv/bin/python ]; then
  echo "setup: creating .venv"
  python3 -m venv .venv
fi
.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt

# fetch the crates
cargo fetch --locked -q
echo "setup: done"
