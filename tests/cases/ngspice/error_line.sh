#!/bin/sh
# Stands in for ngspice: runs it, then reports an error and still exits with 0.
ngspice "$@" || exit
echo "Error: timestep too small; trouble with node dn"
