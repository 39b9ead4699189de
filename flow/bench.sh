#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# A flow still running holds the lock
mkdir -p "$root/build"
exec 9>"$root/build/flow.lock"
flock 9

if [ -f "$root/build/flow/time.log" ]; then
    awk -F': ' '
        /Elapsed \(wall clock\)/ { wall = $2 }
        /User time/ { user = $2 }
        /System time/ { kernel = $2 }
        END { printf "flow: wall time %s, CPU %.0f s\n", wall, user + kernel }
    ' "$root/build/flow/time.log"
fi
python3 "$root/flow/reports.py" "$root/build/flow" --sources "$root"
