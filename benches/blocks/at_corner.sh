#!/bin/sh
# Run a block bench at one corner in its own folder under build/blocks.
# usage: benches/blocks/at_corner.sh BENCH CORNER [NAME]
set -eu
bench=$1
corner=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
name=${3:-$(basename "$bench" .sp)_$corner}
folder=$root/build/blocks/$name
mkdir -p "$folder"
cp "$root/tools/spiceinit" "$folder/.spiceinit"

case $corner in
  typical) process=TT vdd=0.70 vanode=2.9 scale=1.0 temp=25 ;;
  slow) process=SS vdd=0.665 vanode=2.755 scale=1.15 temp=85 ;;
  fast) process=FF vdd=0.735 vanode=3.045 scale=0.85 temp=0 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# corner lines and include paths rewritten for the run folder
sed -e "s|^\.include /opt/pdk/asap7/models/ngspice/7nm_..\.pm|.include /opt/pdk/asap7/models/ngspice/7nm_$process.pm|" \
    -e "s|^\.param vdd=[0-9.]* vanode=[0-9.]* rscale=[0-9.]* cscale=[0-9.]*|.param vdd=$vdd vanode=$vanode rscale=$scale cscale=$scale|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.include \.\./\.\./|.include $root/|" \
    -e "s|^\.include \.\./|.include $root/benches/|" \
    -e "s|^\.include \([a-z_0-9]*\.sp\)$|.include $root/benches/blocks/\1|" \
    "$root/$bench" > "$folder/bench.sp"

cd "$folder"
ngspice -b bench.sp > bench.log 2>&1 || { tail -20 bench.log >&2; exit 1; }
if grep -Eiq "^\s*error|fatal|aborted|timestep too small|could not be simulated|no such|cannot open|unknown subckt" bench.log; then
  grep -Ei "^\s*error|fatal|aborted|timestep too small|could not be simulated|no such|cannot open|unknown subckt" bench.log | head -5 >&2
  exit 1
fi
grep -E "^[a-z_0-9]+ *= " bench.log | grep -v "Reference value" || true
