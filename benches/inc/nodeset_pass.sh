#!/bin/sh
# SUBCIA bench part: writes the second pass of a power-up deck (benches/inc/powerup.spice).
#   nodeset_pass.sh DECK IC OUT
# OUT is DECK with OUT.ns included before its .end line; OUT.ns holds IC's lines (ngspice's wrnodev
# writes the node voltages as .ic lines) as .nodeset lines. Fails on a missing or empty input, or on
# a deck without a lone .end line.
set -eu
deck=$1 ic=$2 out=$3
[ -s "$deck" ] || { echo "nodeset_pass: no deck $deck" >&2; exit 1; }
grep -q '^\.ic v(' "$ic" || { echo "nodeset_pass: no .ic lines in $ic" >&2; exit 1; }
grep -q '^\.end$' "$deck" || { echo "nodeset_pass: no .end line in $deck" >&2; exit 1; }
sed -n -e 's/^\.ic v(/.nodeset v(/p' "$ic" >"$out.ns"
sed -e "s|^\.end\$|.include $out.ns\n.end|" "$deck" >"$out"
