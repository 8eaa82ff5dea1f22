#!/bin/sh
# Stands in for ngspice: dies on a segmentation fault, as a crashing simulator would.
kill -SEGV $$
