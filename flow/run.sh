#!/usr/bin/env bash
# Stock OpenROAD flow for vco_cal
#
# Usage: flow/run.sh OUTPUT_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT_DIR" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$1"
out=$(cd "$1" && pwd)
results="$out/results/sky130hd/vco_cal/base"
reports="$out/reports/sky130hd/vco_cal/base"

# The kit's KLayout deck asks for four threads. Run a copy on one thread.
deck="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$deck" > "$out/sky130hd.lydrc"
if ! grep -q '^threads(1)' "$out/sky130hd.lydrc"; then
  echo "run.sh: no threads() line in $deck" >&2
  exit 1
fi

# Make runs in the output folder with the kit's Makefile, because the final
# extraction writes a scratch file into the working directory. The tools come
# from PATH, since this installation has no tools/install tree.
cd "$out"
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$here/vco_cal/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta || command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  KLAYOUT_DRC_FILE="$out/sky130hd.lydrc" \
  finish drc

# Check the final views
for view in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
  "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$reports/6_drc_count.rpt"; do
  if [ ! -f "$view" ]; then
    echo "run.sh: $view is missing" >&2
    exit 1
  fi
done
