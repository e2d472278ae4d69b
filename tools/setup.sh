#!/usr/bin/env bash
# installs what signoff's fault check and the project's tests use beyond the machine's EDA tools
set -euo pipefail

missing=()
for command in patch; do
  command -v "$command" >/dev/null || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq patch
fi

# python packages in a virtual environment under build/
# no cache and no user configuration, so that it works with an empty HOME
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_CONFIG_FILE=/dev/null
[ -x build/venv/bin/python ] || python3 -m venv build/venv
build/venv/bin/python -m pip install -q -r tools/requirements.txt
