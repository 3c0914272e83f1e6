#!/bin/bash
# The shell of every make recipe line (SHELL in mk/ci.mk): runs the line with bash and appends
# "start end exit target" (epoch seconds) to $FIRA_TIMING_LOG, for tests/stages.py.
#   .SHELLFLAGS = --fira-target=$@ -c      (a $(shell ...) call has no target and is not logged)
tgt=
case ${1:-} in --fira-target=*) tgt=${1#--fira-target=}; shift ;; esac
[ -n "$tgt" ] && [ -n "${FIRA_TIMING_LOG:-}" ] || exec /bin/bash "$@"
t0=$(date +%s.%N)
/bin/bash "$@"
rc=$?
mkdir -p "$(dirname "$FIRA_TIMING_LOG")" 2>/dev/null
printf '%s %s %d %s\n' "$t0" "$(date +%s.%N)" "$rc" "$tgt" >> "$FIRA_TIMING_LOG"
exit $rc
