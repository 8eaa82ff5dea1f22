#!/bin/sh
# Stands in for ngspice: runs it on the deck with every VGS sweep moved up by one step.
sed -i 's/^dc vgs \([^ ]*\) \([^ ]*\) \([^ ]*\)$/dc vgs \3 1.35 \3/' tables.sp
exec ngspice "$@"
