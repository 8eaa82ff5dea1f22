#!/bin/sh
# Stands in for ngspice: runs it on the deck without the first device's save line.
sed -i '0,/^save /{/^save /d}' tables.sp
exec ngspice "$@"
