#!/bin/bash
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?no run folder}
work=$out/orfs
reports=$work/reports/ihp-sg13g2/porcim_seq/base
export PORCIM_ROOT=$root
export SEQ_SDC=$root/flow/constraint.sdc
export SEQ_RESULTS=$work/results/ihp-sg13g2/porcim_seq/base

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# each step logs to its own file, and a failed step prints the end of it
step() {
  local name=$1
  shift
  if ! "$@" > "$out/$name.log" 2>&1; then
    tail -n 40 "$out/$name.log" >&2
    echo "seqflow: $name failed" >&2
    exit 1
  fi
}

# ORFS leaves files in its working folder, so it runs in the run folder
cd "$out"
step flow flow finish
step drc flow drc
step report openroad -exit -no_init -threads 2 "$root/flow/report.tcl"
python3 "$root/scripts/seqflow.py" "$out/report.log" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
