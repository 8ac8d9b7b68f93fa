#!/usr/bin/env bash
# Mapping check tests

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/tcl/map_check.sh"
convert="$root/tools/bench_to_verilog.py"
cases="$root/tests/cases/map"
kit_lib="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

work=$(mktemp -d "${TMPDIR:-/tmp}/map_check_test.XXXXXX") || exit 1
passed=0
failed=0
misses=()

# Record one result
# A case tagged [!mayfail] is a listed miss: its failure is reported but does
# not fail the run.
record() {
  local label=$1 tags=$2 ok=$3 reason=$4
  if [ "$ok" -eq 1 ]; then
    passed=$((passed + 1))
    echo "PASS  $label"
    [ -z "$tags" ] || echo "      $label is tagged $tags and now passes"
  elif [ "$tags" = "[!mayfail]" ]; then
    misses+=("$label: $reason")
    echo "MISS  $label $tags: $reason"
  else
    failed=$((failed + 1))
    echo "FAIL  $label: $reason"
  fi
}

# Run the check, expecting it to pass
expect_pass() {
  local label=$1 tags=$2 lib=$3 design=$4
  local out="$work/$label"
  echo "----  $label"
  if "$check" "$lib" "$design" "$out" > "$out.txt" 2>&1; then
    sed 's/^/      /' "$out.txt"
    record "$label" "$tags" 1 ""
  else
    sed 's/^/      /' "$out.txt"
    record "$label" "$tags" 0 "map_check failed, expected a pass"
  fi
}

# Run the check, expecting a failure with a given message
expect_fail() {
  local label=$1 tags=$2 message=$3
  shift 3
  local out="$work/$label"
  echo "----  $label"
  if "$@" > "$out.txt" 2>&1; then
    sed 's/^/      /' "$out.txt"
    record "$label" "$tags" 0 "passed, expected a failure"
  elif grep -qF -- "$message" "$out.txt"; then
    sed 's/^/      /' "$out.txt"
    record "$label" "$tags" 1 ""
  else
    sed 's/^/      /' "$out.txt"
    record "$label" "$tags" 0 "failed without the message '$message'"
  fi
}

# Check the generated designs against their benches
for design in c17 s27; do
  label="generated_$design"
  echo "----  $label"
  if python3 "$convert" "$root/tests/fixtures/$design.bench" -o "$work/$design.v" > "$work/$label.txt" 2>&1 \
     && cmp -s "$work/$design.v" "$cases/$design.v"; then
    record "$label" "" 1 ""
  else
    sed 's/^/      /' "$work/$label.txt"
    diff "$cases/$design.v" "$work/$design.v" 2>&1 | sed 's/^/      /'
    record "$label" "" 0 "tests/cases/map/$design.v differs from the output of tools/bench_to_verilog.py"
  fi
done

# Reject bad benches
expect_fail bench_unknown_gate "" "unknown_gate.bench:5: unknown gate 'MUX'" \
  python3 "$convert" "$cases/unknown_gate.bench" -o "$work/unknown_gate.v"
expect_fail bench_undefined_net "" "undefined_net.bench:6: net c is used but never driven" \
  python3 "$convert" "$cases/undefined_net.bench" -o "$work/undefined_net.v"
expect_fail bench_missing_file "" "nokit.bench: no such file" \
  python3 "$convert" "$work/nokit.bench" -o "$work/nokit.v"

# Map with the kit library
expect_pass kit_c17 "" "$kit_lib" "$cases/c17.v"
expect_pass kit_s27 "" "$kit_lib" "$cases/s27.v"
expect_pass kit_latch "" "$kit_lib" "$cases/latch.v"
expect_fail kit_inferred_latch "" "logged warnings or errors" \
  "$check" "$kit_lib" "$cases/inferred_latch.v" "$work/kit_inferred_latch"

# Reject bad or missing libraries
expect_fail garbled_library "" "Syntax error in liberty file" \
  "$check" "$cases/unbalanced_brace.lib" "$cases/c17.v" "$work/garbled_library"
expect_fail missing_library "" "library $work/nokit.lib: no such file" \
  "$check" "$work/nokit.lib" "$cases/c17.v" "$work/missing_library"
expect_fail missing_design "" "design $work/nokit.v: no such file" \
  "$check" "$cases/three_cells.lib" "$work/nokit.v" "$work/missing_design"

# Map with the three-cell library
# ABC warns when a library has no buffer cell, so c17 fails on the three-cell
# library. The pass case stays in as a listed miss.
expect_fail three_cells_s27 "" "library has no flip-flop cell for \$_DFF_P_" \
  "$check" "$cases/three_cells.lib" "$cases/s27.v" "$work/three_cells_s27"
expect_fail three_cells_c17_buffer_warning "" "cannot detect the buffer gate" \
  "$check" "$cases/three_cells.lib" "$cases/c17.v" "$work/three_cells_c17_buffer_warning"
expect_pass three_cells_c17 "[!mayfail]" "$cases/three_cells.lib" "$cases/c17.v"

# Map with the four-cell library
expect_pass four_cells_c17 "" "$cases/four_cells.lib" "$cases/c17.v"
expect_pass four_cells_one_inverter "" "$cases/four_cells.lib" "$cases/one_inverter.v"
expect_fail four_cells_latch "" "library has no latch cell for \$_DLATCH_P_" \
  "$check" "$cases/four_cells.lib" "$cases/latch.v" "$work/four_cells_latch"

# Map with a separate flip-flop library
expect_fail four_cells_s27_without_flops "" "library has no flip-flop cell" \
  "$check" "$cases/four_cells.lib" "$cases/s27.v" "$work/four_cells_s27_no_flops"
label=four_cells_s27_kit_flops
echo "----  $label"
if "$check" "$cases/four_cells.lib" "$cases/s27.v" "$work/$label" "$kit_lib" > "$work/$label.txt" 2>&1 \
   && grep -q "sg13g2_dfrbp_1\|sg13g2_dfrbp_2\|sg13g2_dfrbpq_1\|sg13g2_dfrbpq_2" "$work/$label/mapped.v"; then
  sed 's/^/      /' "$work/$label.txt"
  record "$label" "" 1 ""
else
  sed 's/^/      /' "$work/$label.txt"
  record "$label" "" 0 "map_check with a flip-flop library failed or mapped no kit flip-flop"
fi
expect_fail missing_flop_library "" "flip-flop library $work/nokit.lib: no such file" \
  "$check" "$cases/four_cells.lib" "$cases/s27.v" "$work/missing_flop_library" "$work/nokit.lib"

# Reject netlists outside the library
expect_fail four_cells_wire_only "" "holds no cells" \
  "$check" "$cases/four_cells.lib" "$cases/wire_only.v" "$work/four_cells_wire_only"
expect_fail four_cells_foreign_cell "" "cell other_cell is not in" \
  "$check" "$cases/four_cells.lib" "$cases/foreign_cell.v" "$work/four_cells_foreign_cell"
expect_fail four_cells_with_assert "" "unmapped internal cell \$check" \
  "$check" "$cases/four_cells.lib" "$cases/with_assert.v" "$work/four_cells_with_assert"

# Report
for miss in "${misses[@]}"; do
  echo "listed miss: $miss"
done
if [ $failed -eq 0 ]; then
  rm -rf "$work"
else
  echo "outputs kept in $work"
fi
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
