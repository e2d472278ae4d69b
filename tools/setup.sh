#!/usr/bin/env bash
# installs what the benches and tests use beyond the machine's EDA tools
set -euo pipefail

missing=()
for command in patch rsync python3; do
  command -v "$command" >/dev/null || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq patch rsync python3
fi
