#!/bin/sh
# Stands in for ngspice: fails at once, as a deck with an unknown device would.
echo "Error: unknown subckt: xn0 dn gn 0 bn sg13_lv_nmos"
exit 1
