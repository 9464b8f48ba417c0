#!/usr/bin/env bash
set -uo pipefail

folder=${1:?usage: rules/check_all.sh FOLDER}
script="$(dirname "$0")/own_rules.py"
shopt -s nullglob
files=("$folder"/*.gds)
if [ ${#files[@]} -eq 0 ]; then
    echo "check_all: no GDS in $folder" >&2
    exit 1
fi

# A time-out (124) or a missing klayout (127) counts as a failed cell.
failed=()
for file in "${files[@]}"; do
    timeout 600 klayout -b -r "$script" -rd gds="$file" || failed+=("$(basename "$file" .gds)")
done

if [ ${#failed[@]} -gt 0 ]; then
    echo "check_all: ${#failed[@]} of ${#files[@]} cells failed: ${failed[*]}"
    exit 1
fi
echo "check_all: all ${#files[@]} cells pass"
