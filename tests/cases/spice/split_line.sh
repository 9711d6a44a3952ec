#!/bin/sh
# Stand-in for ngspice in tests/spice.test: writes a figure line in two parts with a note
# on standard error between them, as ngspice does when its output is flushed mid-line.
printf 'half'
echo 'Note: Starting dynamic gmin stepping' >&2
printf '_v = 0.5\n'
