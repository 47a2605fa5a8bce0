#!/usr/bin/env bash
#==================================================================================================
# signoff_all.sh  every configuration's sign-off, side by side
#==================================================================================================
# The first configuration named (the whole DAC's, the longest) runs on every core; the others, the
# drawn blocks' own, run one after another beside it on two cores. Each log is printed once every
# run has ended, with its time; a SIGNOFF FAIL or ERROR of any configuration fails the script.
set -u
cd "$(dirname "$0")/.."
[ $# -ge 1 ] || { echo "usage: signoff_all.sh LONGEST [OTHER ...]" >&2; exit 2; }
logs=build/logs
rm -rf "$logs"
mkdir -p "$logs"

run() {
  local name=$1 cores=$2 start
  start=$(date +%s)
  signoff run "signoff/$name.toml" -j "$cores" > "$logs/$name.log" 2>&1
  echo $? > "$logs/$name.rc"
  echo $(( $(date +%s) - start )) > "$logs/$name.seconds"
}

longest=$1
shift
run "$longest" "$(nproc)" &
for name in "$@"; do
  run "$name" 2
done
wait

status=0
for name in "$@" "$longest"; do
  echo "== signoff/$name.toml"
  cat "$logs/$name.log"
  echo "== signoff/$name.toml: exit $(cat "$logs/$name.rc"), $(cat "$logs/$name.seconds") s"
  [ "$(cat "$logs/$name.rc")" = 0 ] || status=1
done
echo "== times (s)"
for name in "$@" "$longest"; do
  printf '%-12s %6s\n' "$name" "$(cat "$logs/$name.seconds")"
done
exit $status
