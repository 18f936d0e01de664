#!/usr/bin/env bash
# Kuscap main job: every sign-off bench of the whole chain at the typical corner
# (with the mismatch samples of the rows that have them), through
# `signoff sim signoff/kuscap.toml BENCH --corner tt`, four benches at a time.
# Prints each bench's table of rows and figures and writes them all to
# build/sim/table.md, then the rows missed (each listed in signoff/pending). Exits
# non-zero when a bench did not run or a row got no value; a missed row alone is
# printed, not a failed run. This is a design run, not a sign-off: only `signoff
# run` signs off. psrr (no row) and the model bench run here too.
set -u
cd "$(dirname "$0")/.."
benches=${*:-ac noise thd offset supply ceq otra_loop buffer_loop port_p_loop port_n_loop startup op_default step ripple psrr model}
mkdir -p build/sim
rm -f build/sim/*.log build/sim/table.md
printf '%s\n' $benches | xargs -P 4 -I{} sh -c \
  'signoff sim signoff/kuscap.toml {} --corner tt > build/sim/{}.log 2>&1; echo $? > build/sim/{}.rc'
bad=0
{
  echo "# Kuscap at tt, extracted core (signoff sim, $(date -u +%Y-%m-%d))"
  echo
  for b in $benches; do
    echo "## $b"
    echo
    t=build/signoff/kuscap.sim.$b/spec/table.md
    if [ -f "$t" ]; then cat "$t"; else echo "(no table: see build/sim/$b.log)"; fi
    echo
  done
} > build/sim/table.md
for b in $benches; do
  rc=$(cat build/sim/$b.rc 2>/dev/null || echo 99)
  # signoff sim exits 1 when a row is missed: a missed row is printed, not a failed run
  if grep -q "not measured\|runs failed\|ERROR" build/sim/$b.log || \
     { [ "$rc" != 0 ] && ! grep -q "^row .*, missed" build/sim/$b.log; }; then
    echo "sim: $b did not run cleanly (exit $rc): see build/sim/$b.log" >&2
    grep "not measured\|runs failed\|ERROR" build/sim/$b.log | head -3 >&2
    bad=1
  fi
done
cat build/sim/table.md
grep -h "^row .*, missed" build/sim/*.log | sed 's/^/sim: unmet (listed in signoff\/pending): /'
exit $bad
