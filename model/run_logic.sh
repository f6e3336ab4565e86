#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh  encoder bench and reset test in Icarus
# ==============================================================================
# Run from the project's root.

set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=rtl/ache_gauge_encoder.sv
netlist=build/rtl/ache_gauge_encoder.v

fail() {
  echo "run_logic.sh: $*" >&2
  exit 1
}

mkdir -p "$out"

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

for file in "$rtl" model/ache_gauge_model.sv model/ache_gauge_model_tb.sv \
            model/ache_gauge_reset_tb.sv "$netlist" \
            "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "$file is missing"
done
[ "$netlist" -nt "$rtl" ] || fail "$netlist is older than $rtl (make rtl)"

# The gate netlist keeps the RTL's module name, so a renamed copy lets both
# views stand in the reset test.
sed 's/^module ache_gauge_encoder(/module ache_gauge_encoder_gates(/' "$netlist" \
  > "$out/ache_gauge_encoder_gates.v"
[ "$(grep -c '^module ache_gauge_encoder_gates(' "$out/ache_gauge_encoder_gates.v")" -eq 1 ] \
  || fail "no module ache_gauge_encoder in $netlist"

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

compile() {
  local name=$1
  shift
  iverilog -g2012 -s "$name" -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; fail "$name does not compile"; }
}

compile ache_gauge_model_tb "$rtl" model/ache_gauge_model.sv model/ache_gauge_model_tb.sv

# Icarus says sorry for each edge path with ifnone in the kit's models and
# ignores those specify blocks, so the gates run without delays.
compile ache_gauge_reset_tb "$rtl" "$out/ache_gauge_encoder_gates.v" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" model/ache_gauge_reset_tb.sv

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

run() {
  local name=$1 figure=$2 lines
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 \
    || { cat "$out/$name.log"; fail "$name stopped with an error"; }
  cat "$out/$name.log"
  lines=$(grep -cE "^$figure = [0-9]+\$" "$out/$name.log" || true)
  [ "$lines" -eq 1 ] || fail "$name printed $lines lines of $figure"
}

run ache_gauge_model_tb bench_failures
run ache_gauge_reset_tb reset_unknowns
