#!/bin/sh
# Stands in for ngspice: fails on the noise deck and runs the operating points.
if [ "$2" = noise.sp ]; then
    echo "Error: noise analysis: no convergence"
    exit 1
fi
exec ngspice "$@"
