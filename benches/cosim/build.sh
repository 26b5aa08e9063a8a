#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"

# Only the wrapper may be a top-level module, since ivlng maps the ports of
# the first top it finds. The wrapper goes first so that its timescale
# carries over to the RTL.
iverilog -g2012 -Wall -Wno-timescale -s mash111_cosim -o "$1/mash111_cosim.vvp" \
    "$here/mash111_cosim.sv" "$root/rtl/mash111.sv"

cp "$here/mash111_cosim.spice" "$1/mash111_cosim.spice"
