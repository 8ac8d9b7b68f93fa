#!/usr/bin/env bash
# Yosys mapping check

set -u

usage="usage: map_check.sh LIB DESIGN.v OUTDIR [FLOP_LIB]"
name=map_check

fail() {
  echo "$name: FAIL: $*" >&2
  exit 1
}

# Match message forms rather than bare words, so that paths in the log do not
# trip the check.
problem='Warning|WARNING|warning:|ERROR|Error|error:|Assertion'

# Show log lines that mention a warning or an error
offending_lines() {
  grep -nE "$problem" "$1" | sed "s|^|  $1:|" >&2
}

if [ $# -ne 3 ] && [ $# -ne 4 ]; then
  echo "$usage" >&2
  exit 2
fi
lib=$1
design=$2
outdir=$3
flop_lib=${4:-}

# Check the inputs and the tool
[ -f "$lib" ] || fail "library $lib: no such file"
[ -r "$lib" ] || fail "library $lib: not readable"
[ -s "$lib" ] || fail "library $lib: empty file"
if [ -n "$flop_lib" ]; then
  [ -f "$flop_lib" ] || fail "flip-flop library $flop_lib: no such file"
  [ -s "$flop_lib" ] || fail "flip-flop library $flop_lib: empty file"
fi
[ -f "$design" ] || fail "design $design: no such file"
[ -r "$design" ] || fail "design $design: not readable"
yosys=${YOSYS:-yosys}
command -v "$yosys" >/dev/null 2>&1 || fail "yosys not found (looked for '$yosys')"
case "$lib$design$outdir$flop_lib" in
  *'"'*) fail "paths must not contain double quotes" ;;
esac

# ABC hangs when TMPDIR is a long path and the terminal is dumb or unset.
export TMPDIR=/tmp

mkdir -p "$outdir" || fail "cannot create $outdir"
lib=$(realpath "$lib")
[ -z "$flop_lib" ] || flop_lib=$(realpath "$flop_lib")
seq_lib=${flop_lib:-$lib}
flop_read=""
flop_stat=""
if [ -n "$flop_lib" ]; then
  flop_read="read_liberty -lib \"$flop_lib\""
  flop_stat=" -liberty \"$flop_lib\""
fi
design=$(realpath "$design")
outdir=$(realpath "$outdir")
rm -f "$outdir"/synth.log "$outdir"/synth.il "$outdir"/synth_stat.txt \
      "$outdir"/map.log "$outdir"/map.abc "$outdir"/map_stat.txt "$outdir"/mapped.v

# Pick the top module
mapfile -t modules < <(sed -nE 's/^[[:space:]]*module[[:space:]]+([A-Za-z_][A-Za-z0-9_$]*).*/\1/p' "$design")
if [ ${#modules[@]} -eq 1 ]; then
  top=${modules[0]}
elif [ ${#modules[@]} -eq 0 ]; then
  fail "design $design: no module found"
else
  top=$(basename "$design" .v)
  printf '%s\n' "${modules[@]}" | grep -qx -- "$top" \
    || fail "design $design: ${#modules[@]} modules and none is named $top, so the top is unknown"
fi

# List the library cells
mapfile -t lib_cells < <(sed -nE 's/^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\1/p' "$lib")
[ ${#lib_cells[@]} -gt 0 ] || fail "library $lib: no cell group found"
if [ -n "$flop_lib" ]; then
  mapfile -t flop_cells < <(sed -nE 's/^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\1/p' "$flop_lib")
  [ ${#flop_cells[@]} -gt 0 ] || fail "flip-flop library $flop_lib: no cell group found"
  lib_cells+=("${flop_cells[@]}")
fi
lib_flops=$(grep -cE '^[[:space:]]*ff[[:space:]]*\(' "$seq_lib")
lib_latches=$(grep -cE '^[[:space:]]*latch[[:space:]]*\(' "$seq_lib")
echo "$name: $top from $design"
echo "$name: library $lib (${#lib_cells[@]} cells)"
echo "$name: sequential cells from $seq_lib ($lib_flops flip-flops, $lib_latches latches)"

# Synthesise to internal gates
# The abc step inside synth is skipped, because its scorr step warns on every
# combinational network.
echo "$name: synthesising $top"
cat > "$outdir/synth.ys" <<EOF
read_liberty -lib "$lib"
$flop_read
read_verilog -sv -icells "$design"
synth -top $top -flatten -noabc
tee -q -o "$outdir/synth_stat.txt" stat
write_rtlil "$outdir/synth.il"
EOF
if ! "$yosys" -q -l "$outdir/synth.log" -s "$outdir/synth.ys" >/dev/null 2>&1; then
  offending_lines "$outdir/synth.log"
  tail -n 5 "$outdir/synth.log" | sed 's/^/  /' >&2
  fail "yosys synthesis of $top exited non-zero, log $outdir/synth.log"
fi
if grep -qE "$problem" "$outdir/synth.log"; then
  offending_lines "$outdir/synth.log"
  fail "yosys synthesis of $top logged warnings or errors"
fi

# Find the flip-flops and latches left by synthesis
flops=$(awk '$1 ~ /^[0-9]+$/ && $NF ~ /^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE)_/ { print $NF, $1 }' "$outdir/synth_stat.txt")
latches=$(awk '$1 ~ /^[0-9]+$/ && $NF ~ /^\$_(DLATCH|DLATCHSR|SR)_/ { print $NF, $1 }' "$outdir/synth_stat.txt")
missing=0
if [ -n "$flops" ] && [ "$lib_flops" -eq 0 ]; then
  while read -r type count; do
    echo "$name: library has no flip-flop cell for $type ($count in $top)" >&2
  done <<< "$flops"
  missing=1
fi
if [ -n "$latches" ] && [ "$lib_latches" -eq 0 ]; then
  while read -r type count; do
    echo "$name: library has no latch cell for $type ($count in $top)" >&2
  done <<< "$latches"
  missing=1
fi
[ $missing -eq 0 ] || fail "$top needs sequential cells that $seq_lib does not have"

# Map to the library
# The ABC script is the old fast one (strash, dretime, map), because the
# default script runs scorr as well, and its &nf mapper crashes on a library
# without a buffer cell.
dfflibmap=""
if [ -n "$flops$latches" ]; then
  dfflibmap="dfflibmap -liberty \"$seq_lib\""
fi
printf 'strash\ndretime\nmap\n' > "$outdir/map.abc"

# Flattening leaves $scopeinfo cells, which hold no logic and which
# write_verilog omits, so they are deleted before the cells are counted.
cat > "$outdir/map.ys" <<EOF
read_rtlil "$outdir/synth.il"
$dfflibmap
abc -liberty "$lib" -script "$outdir/map.abc"
opt_clean
delete t:\$scopeinfo
tee -q -o "$outdir/map_stat.txt" stat -liberty "$lib"$flop_stat
check -assert
write_verilog -noattr -noexpr "$outdir/mapped.v"
EOF
echo "$name: mapping $top${dfflibmap:+ with dfflibmap} and abc"
if ! "$yosys" -q -l "$outdir/map.log" -s "$outdir/map.ys" >/dev/null 2>&1; then
  offending_lines "$outdir/map.log"
  tail -n 5 "$outdir/map.log" | sed 's/^/  /' >&2
  fail "yosys mapping of $top exited non-zero, log $outdir/map.log"
fi
if grep -qE "$problem" "$outdir/map.log"; then
  offending_lines "$outdir/map.log"
  fail "yosys mapping of $top logged warnings or errors"
fi
[ -s "$outdir/mapped.v" ] || fail "yosys wrote no netlist to $outdir/mapped.v"

# Check every instance in the netlist against the library
declare -A known counts
for cell in "${lib_cells[@]}"; do
  known[$cell]=1
done
bad=0
total=0
while IFS=: read -r line type; do
  if [[ $type == '$'* ]]; then
    echo "  $outdir/mapped.v:$line: unmapped internal cell $type" >&2
    bad=1
  elif [ -z "${known[$type]:-}" ]; then
    echo "  $outdir/mapped.v:$line: cell $type is not in $lib" >&2
    bad=1
  fi
  counts[$type]=$(( ${counts[$type]:-0} + 1 ))
  total=$((total + 1))
done < <(awk '
  /^[[:space:]]*(module|endmodule|input|output|inout|wire|reg|assign|always|initial|end|begin|parameter|localparam|function|endfunction|task|endtask|generate|endgenerate)([[:space:]]|;|\(|$)/ { next }
  /^[[:space:]]*\)/ { next }
  /^[[:space:]]+[^[:space:]]+[[:space:]]+(#\(|[^[:space:]]+[[:space:]]*\()$/ {
    type = $1
    sub(/^\\/, "", type)
    print NR ":" type
  }' "$outdir/mapped.v")

# Catch logic written as behaviour instead of cells
while IFS= read -r match; do
  echo "  $outdir/mapped.v:$match" >&2
  bad=1
done < <(grep -nE '^[[:space:]]*(always|initial)([[:space:]]|@|$)|^[[:space:]]*assign .*[~&|^?+*-]' "$outdir/mapped.v")

[ $bad -eq 0 ] || fail "mapped netlist of $top holds cells or logic outside $lib"
[ $total -gt 0 ] || fail "mapped netlist of $top holds no cells"

# Compare the instance count with the count from stat
stat_total=$(awk -v top="=== $top ===" '
  $0 == top { inside = 1; next }
  inside && $1 ~ /^[0-9]+$/ && $NF == "cells" { print $1; exit }' "$outdir/map_stat.txt")
[ -n "$stat_total" ] || fail "no cell count for $top in $outdir/map_stat.txt"
[ "$stat_total" -eq "$total" ] \
  || fail "netlist $outdir/mapped.v holds $total instances but stat counts $stat_total cells"

# Report the cell counts
area=$(sed -nE "s/^[[:space:]]*Chip area for (top )?module .*: ([0-9.eE+-]+).*/\2/p" "$outdir/map_stat.txt" | tail -n 1)
echo "$name: cells of $top mapped to $(basename "$lib")"
for type in $(printf '%s\n' "${!counts[@]}" | sort); do
  printf '  %-24s %6d\n' "$type" "${counts[$type]}"
done
printf '  %-24s %6d\n' "total" "$total"
[ -n "$area" ] && echo "  area $area"
echo "$name: PASS, netlist $outdir/mapped.v"
