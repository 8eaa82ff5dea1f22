#!/bin/sh
# Stands in for ngspice: asks for M4's gm by a name the model does not know, which ngspice
# writes to the raw file as an empty vector instead of failing.
sed -i 's/ @n\.xdut\.xm4\.nsg13_lv_nmos\[gm\]/ @n.xdut.xm4.nsg13_lv_nmos[gmx]/' op.sp
exec ngspice "$@"
