#!/usr/bin/env bash
# Copy regenerated views into the committed places (run by the lead's
# `make views`): build/lib/*.lib -> lib/, then the Verilog generated from the
# committed libs -> cells/<cell>/<cell>.v and verilog/acmira.v.
set -eu
cd "$(dirname "$0")/../.."
mkdir -p lib verilog
cp build/lib/acmira__tt_025C_1v80.lib build/lib/acmira__ss_100C_1v80.lib lib/
tclsh scripts/views/gen_verilog.tcl -out build/verilog
for f in build/verilog/acmira__*.v; do c=$(basename "$f" .v); cp "$f" "cells/$c/$c.v"; done
cp build/verilog/acmira.v verilog/acmira.v
echo "install_views: lib/, cells/*/*.v, verilog/acmira.v updated"
