#!/bin/sh
# Stands in for ngspice: runs the noise deck without points per summary, so that ngspice gives
# no noise by device.
sed -i 's/^\(noise .*\) 1$/\1/' noise.sp 2>/dev/null
exec ngspice "$@"
