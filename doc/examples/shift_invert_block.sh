#!/bin/sh
# shift_invert placed and routed on ts33 rows, with OpenROAD's log kept in build/examples
mkdir -p build/examples
if ! CONFIG=doc/examples/shift_invert.cfg openroad -exit -no_init -no_splash block/flow.tcl \
        > build/examples/shift_invert_block.log 2>&1; then
    grep '^block:' build/examples/shift_invert_block.log
    exit 1
fi
grep '^block:' build/examples/shift_invert_block.log
