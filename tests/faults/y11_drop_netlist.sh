#!/bin/sh
# deliberate test bug: deletes the small-signal test netlist tests/cases/y11_small.spice.
# A build step for a copy of the project, run from anywhere in it: tests/test_y11.py must then
# fail (not skip), saying that the small-signal netlist is missing.
set -eu
cd "$(dirname "$0")/../.."
rm tests/cases/y11_small.spice
