#!/usr/bin/env bash
# unit tests, signoff on every configuration, then the open items
set -uo pipefail

status=0
echo "== unit tests"
build/venv/bin/python -m pytest -q tests || status=1

# the configurations run side by side, each into its own log, because the small ones would
# otherwise wait for the whole circuit's
logs=build/test
rm -rf "$logs"
mkdir -p "$logs"
pids=()
for config in "$@"; do
  name=$(basename "$config" .toml)
  signoff run "$config" > "$logs/$name.log" 2>&1 &
  pids+=($!)
done

index=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  wait "${pids[$index]}" || status=1
  echo "== signoff run $config"
  cat "$logs/$name.log"
  index=$((index + 1))
done

echo "== open items (signoff/pending)"
cat signoff/pending
exit $status
