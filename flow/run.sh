#!/bin/bash
# oriel_ctrl through the kit's OpenROAD flow, in the folder given (build/flow by default)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
case "$work/" in
  "$FLOW_HOME"/*) echo "run.sh: the work folder must lie outside \$FLOW_HOME" >&2; exit 1 ;;
esac

cd "$work"
rm -rf logs objects reports results
export ORIEL_ROOT=$root TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1 \
  || { tail -n 30 flow.log >&2; echo "run.sh: the flow failed (see $work/flow.log)" >&2; exit 1; }
