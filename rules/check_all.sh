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

# One klayout a core; each cell's report is printed whole, in file order.
logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT
printf '%s\n' "${files[@]}" | xargs -P "$(nproc)" -I{} sh -c \
    'name=$(basename "$1" .gds); timeout 600 klayout -b -r "$2" -rd gds="$1" > "$3/$name.log" 2>&1; echo $? > "$3/$name.status"' \
    sh {} "$script" "$logs"

# A time-out (124), a missing klayout (127) or a missing status counts as a failed cell.
failed=()
for file in "${files[@]}"; do
    name=$(basename "$file" .gds)
    cat "$logs/$name.log" 2>/dev/null
    status=$(cat "$logs/$name.status" 2>/dev/null)
    [ "$status" = 0 ] || failed+=("$name")
done

if [ ${#failed[@]} -gt 0 ]; then
    echo "check_all: ${#failed[@]} of ${#files[@]} cells failed: ${failed[*]}"
    exit 1
fi
echo "check_all: all ${#files[@]} cells pass"
