#!/usr/bin/env bash
# installs what signoff's fault check uses beyond the machine's EDA tools
set -euo pipefail

missing=()
for command in patch; do
  command -v "$command" >/dev/null || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq patch
fi
