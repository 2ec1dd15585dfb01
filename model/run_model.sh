#!/bin/sh
# ------------------------------------------------------------------------------
# run_model.sh   build and run the Trabim model bench
# ------------------------------------------------------------------------------
# model/run_model.sh SIM MODE PARAMS [OUT]
#   SIM     icarus | verilator
#   MODE    conversion | twotone | sweep | lo_sweep | selftest
#   PARAMS  parameter file, one "name value" a line
#   OUT     CSV of the curve (sweep, lo_sweep)
# Run from the repository's top. Builds once into build/model/SIM/ (again when
# a source is newer), prints the bench's lines and MODE_run_s (model_run_s for
# conversion), wall clock of the run alone. selftest also times a conversion
# run and checks that broken parameter files each end the model with its own
# message. Exits non-zero on any failure.
set -u

[ $# -ge 3 ] || { echo "usage: model/run_model.sh icarus|verilator MODE PARAMS [OUT]"; exit 1; }
SIM=$1
MODE=$2
PARAMS=$3
OUT=${4:-}
SRC="model/trabim_model.sv model/tb_trabim_model.sv"
DIR=build/model/$SIM
BIN=$DIR/tb_trabim_model

case $SIM in
  icarus)    RUN="vvp -n $BIN" ;;
  verilator) RUN="$BIN +verilator+quiet" ;;
  *)         echo "unknown simulator: $SIM"; exit 1 ;;
esac

# ---- build -------------------------------------------------------------------
# under a lock, as corners may run side by side
build() {
  for f in $SRC; do [ -x "$BIN" ] && [ ! "$f" -nt "$BIN" ] || stale=1; done
  [ -n "${stale:-}" ] || return 0
  case $SIM in
    icarus)
      iverilog -g2012 -Wall -o "$BIN" $SRC ;;
    verilator)
      verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME --top-module tb_trabim_model \
        -Mdir "$DIR" -o tb_trabim_model $SRC > "$DIR/build.log" 2>&1 || { cat "$DIR/build.log"; false; } ;;
  esac
}
mkdir -p "$DIR"
( flock 9 && build ) 9> "$DIR/build.lock" || { echo "model build failed: $SIM"; exit 1; }
LOG=$DIR/run.$$.log
CASES=$DIR/cases.$$
trap 'rm -rf "$LOG" "$CASES"' EXIT

# ---- one run -----------------------------------------------------------------
now() { date +%s.%N; }
# run MODE PARAMS [OUT]: the bench's lines, and its time in $run_s
run() {
  t0=$(now)
  $RUN +mode=$1 +params=$2 ${3:++out=$3} > "$LOG" 2>&1
  rc=$?
  run_s=$(echo "$(now) $t0" | awk '{ printf "%.3f", $1 - $2 }')
  grep -v -e '^- ' "$LOG"
  return $rc
}

fail=0
run "$MODE" "$PARAMS" "$OUT" || fail=1
[ "$MODE" = conversion ] && echo "model_run_s = $run_s" || echo "${MODE}_run_s = $run_s"

# ---- selftest: conversion time, broken files ---------------------------------
if [ "$MODE" = selftest ]; then
  grep -q '^selftest_failures = 0$' "$LOG" || { echo "FAIL selftest did not finish clean"; fail=1; }
  run conversion "$PARAMS" > /dev/null || fail=1
  grep -q '^cg_db = ' "$LOG" || { echo "FAIL conversion printed no cg_db"; fail=1; }
  echo "model_run_s = $run_s"
  mkdir -p "$CASES"
  sed 's/^a1 .*/a1       15.1e-3x/'                     "$PARAMS" > "$CASES/unparsable.txt"
  sed '/^a1 /d'                                       "$PARAMS" > "$CASES/missing_name.txt"
  { cat "$PARAMS"; echo "a7       1.0"; }                         > "$CASES/unknown_name.txt"
  { cat "$PARAMS"; echo "rl       600"; }                         > "$CASES/twice.txt"
  sed 's/^p .*/p        2/'                           "$PARAMS" > "$CASES/p_low.txt"
  # case             file                         message
  while read -r name file msg; do
    if run conversion "$file" > /dev/null; then
      echo "FAIL (e) $name: the model ran on $file"; fail=1
    elif grep -q "$msg" "$LOG"; then
      echo "PASS (e) $name: exit non-zero, \"$msg\""
    else
      echo "FAIL (e) $name: exit non-zero without \"$msg\":"; tail -3 "$LOG"; fail=1
    fi
  done <<EOF
missing_file     $CASES/no_such_file.txt      cannot open parameter file
unparsable       $CASES/unparsable.txt        unparsable value
missing_name     $CASES/missing_name.txt      missing parameter a1
unknown_name     $CASES/unknown_name.txt      unknown parameter a7
given_twice      $CASES/twice.txt             given twice
p_below_4        $CASES/p_low.txt             must be >= 4
EOF
fi

[ $fail = 0 ] || { echo "model $SIM $MODE: FAILED"; exit 1; }
