#!/usr/bin/env bash
# Checks that every tool the flow runs is on PATH and that the kit is there. Prints each missing
# one and exits 1; a missing tool is a failure of CI, never a skip. Used by .ci/run and tested.
missing=0
for t in tclsh make patch timeout ngspice xschem magic netgen klayout; do
  if ! command -v "$t" >/dev/null 2>&1; then echo "missing tool: $t"; missing=1; fi
done
if ! echo 'package require json; package require csv' | tclsh >/dev/null 2>&1; then
  echo "missing Tcl package: tcllib (json, csv)"; missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "missing kit: sky130A under PDK_ROOT ('${PDK_ROOT:-}')"; missing=1
fi
exit $missing
