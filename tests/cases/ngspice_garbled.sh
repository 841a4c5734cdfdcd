#!/bin/sh
# stand-in for ngspice that prints one figure garbled
echo "vth_op = 0.59.1"
echo "cj = 1.9e-15"
echo "leak = 5e-15"
