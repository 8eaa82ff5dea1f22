#!/bin/sh
# Stands in for ngspice: runs it on the deck with every VGS sweep ending at 0.9 V.
sed -i 's/^dc vgs \([^ ]*\) [^ ]* /dc vgs \1 0.9 /' tables.sp
exec ngspice "$@"
