#!/bin/bash
# Second review studies
set -euo pipefail
cd "$(dirname "$0")"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PYTHONDONTWRITEBYTECODE=1
mkdir -p /tmp/second-review

for study in case2 case3 case4; do
    echo "== $study"
    python3 "$study.py" | tee "/tmp/second-review/$study.txt"
done
echo "tables also in /tmp/second-review/case*.txt"
