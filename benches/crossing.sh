#!/usr/bin/env bash
# One block bench at a crossed corner
set -uo pipefail

bench=$1
crossing=$2
config=signoff/nundax.toml
supply=()
case $crossing in
    slow-cold) corner=slow; temp=-40 ;;
    fast-hot) corner=fast; temp=125 ;;
    fast-hot-low) corner=fast; temp=125; supply=(--at vdd=2.375 --at vdd_lv=1.14) ;;
    slow-devices-low) config=benches/crossings.toml; corner=slow_devices; temp=125 ;;
    slow-devices-high) config=benches/crossings.toml; corner=slow_devices; temp=125; supply=(--at vdd=2.625 --at vdd_lv=1.26) ;;
    fast-devices-low) config=benches/crossings.toml; corner=fast_devices; temp=125 ;;
    fast-devices-high) config=benches/crossings.toml; corner=fast_devices; temp=125; supply=(--at vdd=2.625 --at vdd_lv=1.26) ;;
    *) echo "crossing: unknown crossing $crossing" >&2; exit 2 ;;
esac
folder=build/crossings/$bench/$crossing
log=build/crossings/$bench-$crossing.log
figures=build/crossings/$bench-$crossing.figures
mkdir -p build/crossings
rm -f "$figures"

# run the bench
echo "crossing: $bench at $corner, $temp C ${supply[*]}, started $(date +%T)"
started=$(date +%s)
signoff sim "$config" "$bench" --corner "$corner" --at "temp=$temp" "${supply[@]}" --out "$folder" > "$log" 2>&1
status=$?
took=$(( $(date +%s) - started ))
times > "$log.cpu"
cpu=$(tail -n 1 "$log.cpu" | awk '{ print $1 " user, " $2 " system" }')
rm -f "$log.cpu"

# keep the figure line that signoff prints for the run
line=$(grep -E "^$bench $corner temp=$temp(\.0)?( vdd=[0-9.]+ vdd_lv=[0-9.]+)?: " "$log" | tail -n 1)
if [ "$status" -ne 0 ] || [ -z "$line" ]; then
    echo "crossing: $bench at $crossing failed (exit $status) after $took s, see $log" >&2
    tail -n 5 "$log" >&2
    exit 1
fi

# check that every ngspice run of the bench was at the crossing's temperature
temps=$(grep -rhoE "analysis at TEMP = -?[0-9.]+" "$folder/spec" 2>/dev/null | sort | uniq -c)
if [ -z "$temps" ]; then
    echo "crossing: $bench at $crossing left no ngspice log in $folder" >&2
    exit 1
fi
if echo "$temps" | grep -vqE "TEMP = $temp\.0+$"; then
    echo "crossing: $bench at $crossing ran at another temperature:" >&2
    echo "$temps" >&2
    exit 1
fi

# print the figures that the bench echoed or measured, as signoff's own line is cut short
# Names that a sweep measures more than once are its working values, so they are left out.
find "$folder/spec" \( -name run.log -o -name command.log \) -exec cat {} + \
    | grep -E "^[a-z][a-z0-9_]* += +-?[0-9.]+(e[-+]?[0-9]+)?( |$)" | grep -v "^raw_" \
    | awk '{ if (!($1 in value)) order[++count] = $1; seen[$1]++; value[$1] = $3 }
           END { for (i = 1; i <= count; i++) if (seen[order[i]] == 1) print order[i] " = " value[order[i]] }' > "$figures"
if [ ! -s "$figures" ]; then
    echo "crossing: $bench at $crossing printed no figures, see $log" >&2
    exit 1
fi
echo "crossing: $bench at $crossing done in $took s of wall time, CPU $cpu"
if [ "$bench" = ring ]; then
    find "$folder/spec" \( -name run.log -o -name command.log \) -exec cat {} + | grep -E "^band ( 0|63):|^held after" | sed 's/^/  /'
fi
sed 's/ = /=/' "$figures" | paste -sd ' ' | fold -s -w 120 | sed 's/^/  /'
