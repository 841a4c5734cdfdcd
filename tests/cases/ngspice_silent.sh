#!/bin/sh
# stand-in for ngspice that runs but prints a figure as text
echo "vth_op = unknown"
echo "cj = 1.9e-15"
echo "leak = 5e-15"
