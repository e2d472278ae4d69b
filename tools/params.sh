#!/usr/bin/env bash
# the model bench at each corner, its extracted parameters copied to model/params/
set -uo pipefail
cd "$(dirname "$0")/.."

mkdir -p build/params
status=0
for corner in tt slow fast; do
  out=build/params/$corner
  if signoff sim signoff/kavra.toml model --corner "$corner" --out "$out" > "$out.log" 2>&1 \
     && cp "$out/spec/model/$corner/rail.params" "model/params/$corner.params"; then
    echo "params: $corner written to model/params/$corner.params"
  else
    echo "params: the model bench failed at $corner, see $out.log"
    status=1
  fi
done
exit $status
