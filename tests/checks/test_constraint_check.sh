#!/usr/bin/env bash
# Tests of the own constraint check (rageta constraint-check) on copies of the
# committed typ sample: the written non_seq_setup value 10 % high and 10 % low
# must each fail on that table, and so must the non_seq_hold value that the
# bench wrote while it watched Q alone (-162.383 ps, where Q_N pulses to the
# other rail); a garbled table and a library with nothing to check must fail
# to run. The unchanged sample is checked by make constraint-check in CI.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rageta=${RAGETA_EXE:-$root/build/cmake/rageta}
lib="$root/samples/typ/rageta_samples_typ.lib"
netlists="$root/samples/typ/netlist"
work=$(mktemp -d "${TMPDIR:-/tmp}/constraint_check_test.XXXXXX") || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
failed=0

fail() { echo "FAIL  $1"; failed=$((failed + 1)); }
pass() { echo "PASS  $1"; }

[ -x "$rageta" ] || { echo "FAIL  no rageta at $rageta"; exit 1; }
[ -f "$lib" ] || { echo "FAIL  no sample library $lib"; exit 1; }

# Copy of the sample with entry (1, 2) of a non_seq table of sg13g2_sdfbbp_1
# scaled by a factor, set to a value (=VALUE) or replaced by a word
edited() {
  local type=$1 factor=$2 out=$3
  python3 - "$lib" "$out" "$factor" "$type" <<'PY' || return 1
import re, sys
source, out, factor, kind = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
text = open(source).read()
cell = text.index("cell (sg13g2_sdfbbp_1)")
group = text.index("timing_type : %s;" % kind, cell)
start = text.index("values (", group)
end = text.index(");", start)
rows = re.findall(r'"([^"]*)"', text[start:end])
numbers = rows[1].split(",")
if factor == "garbled":
    numbers[2] = " twelve"
elif factor.startswith("="):
    numbers[2] = " " + factor[1:]
else:
    numbers[2] = " %.6g" % (float(numbers[2]) * float(factor))
rows[1] = ",".join(numbers)
block = "values ( \\\n" + ", \\\n".join('        "%s"' % row for row in rows) + " \\\n      "
open(out, "w").write(text[:start] + block + text[end:])
print("test: entry (1, 2) set to" + numbers[2])
PY
}

run_check() {
  local label=$1 library=$2
  "$rageta" constraint-check --lib "$library" --netlists "$netlists" --corner typ --build "$work/$label" \
    > "$work/$label.txt" 2>&1
}

# One table edited; it must fail and the other pass
expect_table_fails() {
  local label=$1 type=$2 edit=$3 other=$4
  echo "----  $label"
  edited "$type" "$edit" "$work/$label.lib" || { fail "$label: could not write the copy"; return; }
  if run_check "$label" "$work/$label.lib"; then
    fail "$label: the check passed"
  elif grep -q "$type rise_constraint: .*FAIL" "$work/$label.txt" &&
       grep -q "$other rise_constraint: .*pass" "$work/$label.txt"; then
    pass "$label fails on that table only"
  else
    fail "$label: not failed on its table"; cat "$work/$label.txt"
  fi
}

expect_table_fails non_seq_setup_times_1.1 non_seq_setup_rising 1.1 non_seq_hold_rising
expect_table_fails non_seq_setup_times_0.9 non_seq_setup_rising 0.9 non_seq_hold_rising
expect_table_fails non_seq_hold_watching_q_alone non_seq_hold_rising =-0.162383 non_seq_setup_rising

label="garbled"
echo "----  $label"
edited non_seq_setup_rising garbled "$work/$label.lib" || fail "$label: could not write the copy"
if run_check "$label" "$work/$label.lib"; then
  fail "$label: the check passed"
elif grep -q "garbled number .twelve." "$work/$label.txt"; then
  pass "$label fails naming the entry"
else
  fail "$label: wrong failure"; cat "$work/$label.txt"
fi

# The CI sample has no non-sequential table: nothing to check must fail
label="nothing_to_check"
echo "----  $label"
python3 - "$lib" "$work/$label.lib" <<'PY'
import sys
text = open(sys.argv[1]).read()
start = text.index("  cell (")
open(sys.argv[2], "w").write(text[:start] + "}\n")
PY
if run_check "$label" "$work/$label.lib"; then
  fail "$label: the check passed"
elif grep -q "nothing was checked" "$work/$label.txt"; then
  pass "$label fails"
else
  fail "$label: wrong failure"; cat "$work/$label.txt"
fi

echo "constraint check tests: $failed failed"
rm -rf "$work"
[ "$failed" -eq 0 ]
