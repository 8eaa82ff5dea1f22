#!/bin/sh
# Stands in for ngspice: runs it, then overwrites the first raw file with text.
ngspice "$@" || exit
echo "not a raw file" > sweep0.raw
