# Runs deck.sp in each folder given, with at most $1 ngspice runs at once; each run's output
# goes to run.log beside its deck. A failed run shows as missing figures in its log.
run_decks() {
  local at_once=$1
  shift
  for run in "$@"; do
    while [ "$(jobs -rp | wc -l)" -ge "$at_once" ]; do
      wait -n || true
    done
    (cd "$run" && ngspice -b deck.sp > run.log 2>&1 || true) &
  done
  wait
}
