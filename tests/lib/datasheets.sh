#!/usr/bin/env bash
# Every cell of lib/<lib>/fira_<lib>__tt_025C_1v80.lib has datasheets/<lib>/<cell>.md, and the datasheet
# states the cell's area as the Liberty has it (a stale datasheet fails). Argument: a folder of datasheets
# to check instead of datasheets/ (the negative test).
set -u
cd "$(dirname "$0")/../.."
D=${1:-datasheets}
bad=""; n=0
for l in hd272 hs333; do
  L=lib/$l/fira_${l}__tt_025C_1v80.lib
  [ -s $L ] || { bad="no $L"; break; }
  while read -r cell area; do
    n=$((n + 1)); f=$D/$l/${cell#fira_${l}__}.md
    if [ ! -s "$f" ]; then bad="$bad ${f}:missing"; continue; fi
    want=$(printf '%.3f' "$area")
    grep -q "| area | $want um^2 |" "$f" || bad="$bad ${f}:area-not-$want"
  done < <(awk '/^  cell \(/ { gsub(/[("){]/, " "); c = $2 } /^    area :/ && c { gsub(/;/, "", $3); print c, $3; c = "" }' $L)
done
if [ -z "$bad" ]; then echo "PASS datasheets $n cells, each with a datasheet that states its Liberty area"
else echo "FAIL datasheets$(echo "$bad" | cut -c1-300)"; exit 1; fi
