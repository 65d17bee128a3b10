#!/bin/sh
printf '%s\n' "$@" | xargs -P 3 -I{} sh -c 'cd "$(dirname {})" && ngspice -b "$(basename {})" > "$(basename {} .sp).log" 2>&1'
