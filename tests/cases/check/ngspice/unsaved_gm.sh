#!/bin/sh
# Stands in for ngspice: runs it on the deck without the save of M4's gm.
sed -i 's/ @n\.xdut\.xm4\.nsg13_lv_nmos\[gm\]//' op.sp
exec ngspice "$@"
