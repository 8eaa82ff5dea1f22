#!/bin/sh
# Stands in for ngspice: runs it, then truncates a value line of the raw file.
ngspice "$@" || exit
sed -i 's/^\t\([-0-9.]*\)e[-+][0-9]*$/\t\1e/' op.raw
