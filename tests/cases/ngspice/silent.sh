#!/bin/sh
# Stands in for ngspice: runs and prints no figure.
exit 0
