#!/bin/sh
# Stands in for ngspice: fails on decks of the ss process and runs the others.
if grep -q ' mos_ss$' tables.sp; then
    echo "Error: no convergence in the dc sweep"
    exit 1
fi
exec ngspice "$@"
