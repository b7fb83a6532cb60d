#!/bin/sh
# Block benches at the corner crossings of benches/crossings.toml, outside CI.
# Each run leaves build/crossings/BENCH.CORNER/ and its log; doc/crossings.md
# records the results.
status=0
mkdir -p build/crossings
for pair in ss_cold:-40 ff_hot_low:125 ss_low_rc:125 ff_high_rc:-40; do
  corner=${pair%%:*}
  temp=${pair##*:}
  for bench in dco div caldiv tdc; do
    log=build/crossings/$bench.$corner.log
    signoff sim benches/crossings.toml $bench --corner $corner --at temp=$temp --samples 0 -j 1 \
      --out build/crossings/$bench.$corner > $log 2>&1 || status=1
    grep -E '^row |^Not a sign-off' $log
  done
done
exit $status
