#!/bin/sh
# Runs deck.sp in the current folder once one of COUNT core slots in SLOTS is free, for as
# long as the process OWNER lives. With a CACHE folder other than "-", a deck whose inputs
# equal those of a deck already run under the same IRTEB_SHARED folder takes that deck's
# results in place of a run of its own.
slots=$1
count=$2
owner=$3
cache=$4
busy=75

run() {
    while :; do
        slot=0
        while [ "$slot" -lt "$count" ]; do
            if ! kill -0 "$owner" 2>/dev/null; then
                echo "deck.sh: process $owner that asked for this run has ended" > run.log
                return 1
            fi
            flock -n -E $busy "$slots/core$slot" sh -c 'date +%s.%N > started; ngspice -b deck.sp > run.log 2>&1'
            code=$?
            if [ "$code" -ne $busy ]; then
                date +%s.%N > ended
                return "$code"
            fi
            slot=$((slot + 1))
        done
        sleep 0.5
    done
}

if [ "$cache" = "-" ]; then
    run
    exit $?
fi

# SHARED RESULTS
# The lock is held through the run, so that a second deck with the same inputs waits for
# the first one's results instead of running beside it.
exec 8> "$cache.lock"
flock 8
# The folder keeps its own deck, so that it shows what this bench asked for.
if [ -f "$cache/complete" ]; then
    for file in "$cache"/*; do
        case "${file##*/}" in
            deck.sp|complete) ;;
            *) cp -p "$file" . || exit 1 ;;
        esac
    done
    echo "$cache" > reused
    exit 0
fi
run
code=$?
if [ "$code" -eq 0 ]; then
    rm -rf "$cache.partial" && mkdir "$cache.partial" && cp -p ./* "$cache.partial"/ \
        && touch "$cache.partial/complete" && mv "$cache.partial" "$cache"
fi
exit "$code"
