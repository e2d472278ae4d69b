#!/usr/bin/env bash
# unit tests, signoff on every configuration, then the open items
set -uo pipefail

status=0
echo "== unit tests"
build/venv/bin/python -m pytest -q tests || status=1

for config in "$@"; do
  echo "== signoff run $config"
  signoff run "$config" || status=1
done

echo "== open items (signoff/pending)"
cat signoff/pending
exit $status
