#!/bin/sh
# Run one review deck at one corner in build/review/NAME_CORNER/
# usage: benches/review/run.sh NAME [tt|ss]
set -eu

name=${1:?usage: run.sh NAME [tt|ss]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/review/$name.sp
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2

[ -f "$deck" ] || { echo "run.sh: no deck $deck" >&2; exit 1; }
[ -f "$kit/libs.tech/ngspice/.spiceinit" ] || { echo "run.sh: no ngspice setup in the kit" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "run.sh: ngspice not found" >&2; exit 1; }

# run folder
run=$root/build/review/${name}_$corner
rm -rf "$run"
mkdir -p "$run"
cp "$kit/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

# corner
# Decks are written for tt. For ss the three corner lines are rewritten, and
# each must be found exactly once so that a deck can never run half-converted.
case $corner in
  tt) cp "$deck" "$run/$name.sp" ;;
  ss)
    for line in '^\.lib .*cornerMOSlv\.lib mos_tt$' '^\.param vsup=1\.2$' '^\.temp 25$'; do
      count=$(grep -c "$line" "$deck" || true)
      [ "$count" = 1 ] || { echo "run.sh: $name.sp has $count lines matching $line" >&2; exit 1; }
    done
    sed -e 's/cornerMOSlv\.lib mos_tt$/cornerMOSlv.lib mos_ss/' \
        -e 's/^\.param vsup=1\.2$/.param vsup=1.08/' \
        -e 's/^\.temp 25$/.temp 125/' "$deck" > "$run/$name.sp" ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 1 ;;
esac

# simulate
cd "$run"
status=0
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$name.sp" > log.txt 2>&1 || status=$?

# ngspice often exits 0 after a failed measurement or a missing file, so the
# log is searched as well
if [ "$status" != 0 ] || grep -Eiq 'error|failed|\bnan\b|not found|cannot' log.txt; then
  grep -Ei 'error|failed|\bnan\b|not found|cannot' log.txt | head -20 >&2
  echo "run.sh: $name at $corner failed (exit $status), log in $run/log.txt" >&2
  exit 1
fi
grep -E '^[a-z0-9_]+ = ' log.txt > figures.txt || { echo "run.sh: $name printed no figures" >&2; exit 1; }
cat figures.txt
