#!/bin/sh
# ABC for the sequencer flow, one process for each call
exec yosys-abc "$@"
