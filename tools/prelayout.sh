#!/usr/bin/env bash
# Kuscap pre-layout column (review R9): every bench of signoff/kuscap.toml on the
# schematic core (`signoff sim signoff/kuscap.toml BENCH --schematic`, every corner
# and mismatch sample of its rows), four benches at a time. Writes each bench's
# table to build/prelayout/BENCH.md and all rows' worst figures to
# build/prelayout/worst.csv (row, worst corner, value, unit, and signoff's note of the
# spread over corners or samples), from which the README's
# pre-layout column is written by hand. Outside CI (make prelayout). Exits non-zero
# when a bench did not run or a row got no value; a missed row is printed, not a
# failed run.
set -u
cd "$(dirname "$0")/.."
benches=${*:-$(sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/kuscap.toml)}
out=build/prelayout
mkdir -p $out
rm -f $out/*
printf '%s\n' $benches | xargs -P 4 -I{} sh -c \
  'signoff sim signoff/kuscap.toml {} --schematic > build/prelayout/{}.log 2>&1; echo $? > build/prelayout/{}.rc'
bad=0
echo "row,where,value,unit,spread" > $out/worst.csv
for b in $benches; do
  rc=$(cat $out/$b.rc 2>/dev/null || echo 99)
  d=build/signoff/kuscap.sim.$b/spec
  if [ -f $d/table.md ]; then cp $d/table.md $out/$b.md; fi
  if [ -f $d/values.csv ]; then cp $d/values.csv $out/$b.csv; fi
  if grep -q "not measured\|runs failed\|ERROR" $out/$b.log || \
     { [ "$rc" != 0 ] && ! grep -q "^row .*, missed" $out/$b.log; }; then
    echo "prelayout: $b did not run cleanly (exit $rc): see $out/$b.log" >&2
    bad=1
  fi
  # the worst figure of each row, as signoff states it on its row line (a corner, a
  # corner's mismatch sample, or a corner's 3-sigma statistic)
  sed -nE 's/^row ([^,]*), (met|missed) on the schematic: ([^ ]*) ([^ ]*) .* at ([a-z0-9_]+( sample [0-9]+)?)(, [^;]*)?(; (.*))?$/\1,\5,\3,\4,\9/p' \
    $out/$b.log >> $out/worst.csv
  # a row with no figure (a run that failed) is listed too, with signoff's count
  sed -nE 's/^row ([^,]*), not measured: ([0-9]+ of [0-9]+ runs gave no value).*/\1,,not measured,,\2/p' \
    $out/$b.log >> $out/worst.csv
done
cat $out/worst.csv
grep -h "^row .*, missed" $out/*.log | sed 's/^/prelayout: unmet: /'
exit $bad
