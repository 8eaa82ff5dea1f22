#!/bin/sh
# Stands in for ngspice: runs it, then loses the raw file of the second sweep.
ngspice "$@" || exit
rm -f sweep1.raw
