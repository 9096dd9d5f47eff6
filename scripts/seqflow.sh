#!/bin/bash
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?no run folder}
work=$out/orfs
reports=$work/reports/ihp-sg13g2/porcim_seq/base
export PORCIM_ROOT=$root
export SEQ_SDC=$root/flow/constraint.sdc
export SEQ_RESULTS=$work/results/ihp-sg13g2/porcim_seq/base

# the platform sets FILL_CONFIG outright, so only the command line can replace it
flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    FILL_CONFIG="$root/flow/fill.json" "$@"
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

# kit's density filler on the final GDS
# set -e does not reach a function run under step, so each call returns on failure
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
fill() {
  local gds=$SEQ_RESULTS/6_final.gds
  klayout -zz -rd mode=add -rd input_file="$gds" -rd output_file="$work/6_framed.gds" \
    -r "$root/flow/seal_frame.py" || return 1
  PDK=ihp-sg13g2 KLAYOUT_PATH=$kit klayout -n sg13g2 -zz -r "$kit/tech/scripts/filler.py" \
    -rd output_file="$work/6_filled.gds" "$work/6_framed.gds" || return 1
  klayout -zz -rd mode=remove -rd input_file="$work/6_filled.gds" -rd output_file="$gds" \
    -r "$root/flow/seal_frame.py" || return 1
  rm "$work/6_framed.gds" "$work/6_filled.gds"
}

# ORFS leaves files in its working folder, so it runs in the run folder
cd "$out"
step flow flow finish
step fill fill
filled=$(sha256sum < "$SEQ_RESULTS/6_final.gds")
# the merged GDS hangs on a phony target, so make would copy it over the filled one
step drc flow -o "$SEQ_RESULTS/6_1_merged.gds" -o "$SEQ_RESULTS/6_final.gds" drc
if [[ $(sha256sum < "$SEQ_RESULTS/6_final.gds") != "$filled" ]]; then
  echo "seqflow: the DRC step replaced the filled GDS" >&2
  exit 1
fi
step report openroad -exit -no_init -threads 2 "$root/flow/report.tcl"
python3 "$root/scripts/seqflow.py" "$out/report.log" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
