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

SIM=${1:?SIM}
MODE=${2:?MODE}
PARAMS=${3:?PARAMS}
OUT=${4:-}
SRC="model/trabim_model.sv model/tb_trabim_model.sv"
DIR=build/model/$SIM
BIN=$DIR/tb_trabim_model

# ---- build ---------------------------------------------------------------------
stale=1
if [ -x "$BIN" ]; then
  stale=0
  for f in $SRC; do [ "$f" -nt "$BIN" ] && stale=1; done
fi
if [ $stale = 1 ]; then
  mkdir -p "$DIR"
  case $SIM in
    icarus)
      iverilog -g2012 -Wall -o "$BIN" $SRC || { echo "model build failed: $SIM"; exit 1; } ;;
    verilator)
      verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME --top-module tb_trabim_model \
        -Mdir "$DIR" -o tb_trabim_model $SRC > "$DIR/build.log" 2>&1 \
        || { cat "$DIR/build.log"; echo "model build failed: $SIM"; exit 1; } ;;
    *) echo "unknown simulator: $SIM"; exit 1 ;;
  esac
fi
case $SIM in
  icarus)    RUN="vvp -n $BIN" ;;
  verilator) RUN="$BIN +verilator+quiet" ;;
esac

# ---- one run -------------------------------------------------------------------
now() { date +%s.%N; }
# run MODE PARAMS [OUT]: the bench's lines, and its time in $run_s
run() {
  t0=$(now)
  $RUN +mode=$1 +params=$2 ${3:++out=$3} > "$DIR/run.log" 2>&1
  rc=$?
  run_s=$(echo "$(now) $t0" | awk '{ printf "%.3f", $1 - $2 }')
  grep -v -e '^- ' "$DIR/run.log"
  return $rc
}

fail=0
run "$MODE" "$PARAMS" "$OUT" || fail=1
[ "$MODE" = conversion ] && echo "model_run_s = $run_s" || echo "${MODE}_run_s = $run_s"

# ---- selftest: conversion time, broken files -----------------------------------
if [ "$MODE" = selftest ]; then
  run conversion "$PARAMS" > /dev/null || fail=1
  echo "model_run_s = $run_s"
  CASES=$DIR/cases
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
    elif grep -q "$msg" "$DIR/run.log"; then
      echo "PASS (e) $name: exit non-zero, \"$msg\""
    else
      echo "FAIL (e) $name: exit non-zero without \"$msg\":"; tail -3 "$DIR/run.log"; fail=1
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
