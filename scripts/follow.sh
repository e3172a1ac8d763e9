#!/usr/bin/env bash
# Run a command and show the log that it writes as the log grows
set -u
log=$1
shift
rm -f "$log"

# start the command, then follow its log until it ends
"$@" &
pid=$!
tail -n +1 -F --pid="$pid" "$log" 2>/dev/null &
follower=$!
wait "$pid"
status=$?
wait "$follower"
exit "$status"
