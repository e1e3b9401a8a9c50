#!/usr/bin/env bash
# signoff run on each configuration, with the pending list and wall times; the block
# benches that no row of the limits uses run beside it through signoff sim, so that
# their figures are printed at every corner
set -u
status=0
start=$(date +%s)
echo "pending rows (signoff/pending):"
cat signoff/pending

# block benches first, in the background: their runs yield the processor to the loop
mkdir -p build
pids=()
for corner in tt slow fast; do
    signoff sim signoff/caiq.toml pfd pump divider qbuf --corner "$corner" -j 2 \
        --out "build/signoff/blocks_$corner" > "build/blocks_$corner.log" 2>&1 &
    pids+=($!)
done

for config in "$@"; do
    name=$(basename "$config" .toml)
    config_start=$(date +%s)
    signoff run "$config" || status=1
    echo "wall time of $name: $(( $(date +%s) - config_start )) s"
    python3 benches/bench_times.py "build/signoff/$name/spec" || status=1
done

index=0
for corner in tt slow fast; do
    wait "${pids[$index]}" || { echo "block benches failed at $corner"; status=1; }
    index=$((index + 1))
    echo "block benches at $corner (signoff sim, schematic):"
    cat "build/blocks_$corner.log"
    python3 benches/bench_times.py "build/signoff/blocks_$corner/spec" || status=1
done

echo "wall time of the whole sign-off: $(( $(date +%s) - start )) s"
exit $status
