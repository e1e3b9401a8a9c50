#!/usr/bin/env bash
# signoff run on each configuration, with the pending list and wall times; the block
# benches that no row of the limits uses (pfd, pump, divider, qbuf) run outside CI with
# `make blocks`, and their figures are recorded in README.md's table of results
set -u
status=0
start=$(date +%s)
echo "pending rows (signoff/pending):"
cat signoff/pending

for config in "$@"; do
    name=$(basename "$config" .toml)
    config_start=$(date +%s)
    signoff run "$config" || status=1
    echo "wall time of $name: $(( $(date +%s) - config_start )) s"
    python3 benches/bench_times.py "build/signoff/$name/spec" || status=1
done

echo "wall time of the whole sign-off: $(( $(date +%s) - start )) s"
exit $status
