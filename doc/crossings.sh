#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# crossings.sh -- short benches at the crossing corners, outside CI
# ------------------------------------------------------------------------------------------------
# Runs each block's short bench once at each crossing of process, supply, temperature and passives
# that the specification's ranges allow, then writes doc/crossings.rst (doc/crossings.py) from
# what signoff printed. A run that misses a row is recorded and the others go on; the script
# exits non-zero at the end if any run did not pass, or if the record can't be written.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/crossings
rm -rf "$work"
mkdir -p "$work/logs"
git describe --always --dirty > "$work/logs/commit"
date -u +%Y-%m-%d > "$work/logs/date"

# Benches of the schematic channel, and the drawn demodulator's
channel_benches="amp_ac amp_loop pixel_loop frontend startup vt_loop phases comparator power noise"
demod_benches="demod_step"

# name            corner      temp  vdd
crossings=(
  "slow_hot_low    ss_cold     70    1.62"
  "slow_hot_high   ss_cold     70    1.98"
  "slow_cold_high  ss_cold     0     1.98"
  "fast_cold       ff_hot      0     1.98"
  "fast_hot_low    ff_hot      70    1.62"
  "slow_rc_low     ss_rc_low   0     1.62"
  "fast_rc_high    ff_rc_high  70    1.98"
)

# Passive crossings: --at can't set res and cap, so their corners are named in signoff/slow.
config_of() {
  case "$2" in
    ss_cold|ff_hot) echo "signoff/$1.toml" ;;
    *)              echo "signoff/slow/$1_crossings.toml" ;;
  esac
}

# One crossing a process, all seven side by side (-j 1 each: seven ngspice runs at once, within
# the eight cores); the benches of one crossing run one after another.
run_crossing() {
  local name=$1 corner=$2 temp=$3 vdd=$4 part config benches log command
  for part in aroquad demod; do
    config=$(config_of "$part" "$corner")
    benches=$channel_benches
    [ "$part" = demod ] && benches=$demod_benches
    log=$work/logs/$name.$part.log
    command="signoff sim $config $benches --corner $corner --at temp=$temp --at vdd=$vdd -j 1 --out $work/$name/$part"
    { echo "\$ $command"; $command; echo "exit $?"; } > "$log" 2>&1
  done
}

status=0
names=()
for line in "${crossings[@]}"; do
  read -r name corner temp vdd <<< "$line"
  names+=("$name")
  run_crossing "$name" "$corner" "$temp" "$vdd" &
done
wait
for name in "${names[@]}"; do
  for part in aroquad demod; do
    log=$work/logs/$name.$part.log
    head -n 1 "$log"
    grep -E '^(row |exit )' "$log"
    tail -n 1 "$log" | grep -qx 'exit 0' || status=1
  done
done

# CPU time of every simulation above (children of this shell)
times > "$work/logs/times"
cpu_min=$(tail -n 1 "$work/logs/times" | awk '{
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
  }
  printf "%.1f", total / 60
}')
echo "cpu_min = $cpu_min"

python3 doc/crossings.py "$work/logs" doc/crossings.rst --cpu-min "$cpu_min" "${names[@]}" || status=1
exit $status
