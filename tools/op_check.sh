#!/usr/bin/env bash
# Kuscap bench post script (signoff runs it after each run of a transient bench):
# fails the run when ngspice's operating point failed and the transient started from
# ngspice's own transient operating point instead ("Transient op started" in the run's
# log): such a run starts in a state the chain need not have, and its figure is not one
# of the circuit (tools notes; seen in 3 of 300 offset samples, design note 26).
set -u
log="${SIGNOFF_DIR:-}/run.log"
if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -f "$log" ]; then
  echo "ERROR: op_check: no run.log in SIGNOFF_DIR (${SIGNOFF_DIR:-unset})"
  exit 1
fi
if grep -q "Transient op started" "$log"; then
  echo "ERROR: op_check: the operating point failed; the transient started from ngspice's transient operating point"
  exit 1
fi
echo "op_check: the operating point solved"
