#!/bin/sh
# the case round's decks, or the decks named (Design reviews, How the case
# round's runs were made)
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2
export PDK_ROOT PDK=ihp-sg13g2 OMP_NUM_THREADS=1

command -v ngspice >/dev/null 2>&1 || { echo "run.sh: ngspice not found" >&2; exit 2; }
[ -d "$kit/libs.tech/ngspice/models" ] || { echo "run.sh: no kit at $kit" >&2; exit 2; }

if [ $# -eq 0 ]; then
    set -- "$here"/*.sp
fi

status=0
for deck in "$@"; do
    case $deck in /*) ;; *) deck=$(pwd)/$deck ;; esac
    name=$(basename "$deck" .sp)
    run=$root/build/review/$name
    mkdir -p "$run"
    # the project's spiceinit (tesmo.spice), as every tesmo ngspice run has it
    PYTHONPATH="$root" python3 -c 'import sys; from tesmo.spice import write_spiceinit; write_spiceinit(sys.argv[1])' "$run" \
        || { echo "run.sh: could not write $run/.spiceinit" >&2; exit 2; }
    echo "== $name  (cd build/review/$name && ngspice -b ../../../benches/review/$name.sp)"
    start=$(date +%s)
    ( cd "$run" && ngspice -b "$deck" ) > "$run/$name.log" 2>&1
    rc=$?
    end=$(date +%s)
    grep -E '^[a-z][a-z0-9_]* = ' "$run/$name.log" > "$run/figures.txt"
    cat "$run/figures.txt"
    if [ $rc -ne 0 ] || grep -qiE '^(error|.*fatal)' "$run/$name.log" || [ ! -s "$run/figures.txt" ]; then
        echo "run.sh: $name could not run (ngspice exit $rc); see build/review/$name/$name.log" >&2
        status=2
    fi
    echo "   ($((end - start)) s)"
done
exit $status
