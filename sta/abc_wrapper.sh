#!/bin/sh
# Yosys runs ABC through this script (abc -exe), so it starts one ABC process a call and waits for it
# to exit. Yosys 0.69 otherwise keeps one yosys-abc behind a pipe, and the two can wait on each other.
exec yosys-abc "$@"
