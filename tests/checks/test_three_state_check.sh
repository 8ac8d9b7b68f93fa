#!/usr/bin/env bash
# Tests of the own three-state check (rageta three-state-check) on the
# committed case in tests/cases/three_state: the case as written must pass; an
# entry of a disable, enable or data table 10 % high or low must fail on its
# table alone, and swapped disable transitions on both; a deck without the
# pull resistor must fail to measure; a garbled table, a Z without its
# capacitance, a pin without its driver waveform, a Z capacitance just past
# the least load and a library with nothing to check must fail to run.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rageta=${RAGETA_EXE:-$root/build/cmake/rageta}
case_dir="$root/tests/cases/three_state"
lib="$case_dir/rageta_ebufn_2_typ.lib"
work=$(mktemp -d "${TMPDIR:-/tmp}/three_state_check_test.XXXXXX") || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
failed=0

fail() { echo "FAIL  $1"; failed=$((failed + 1)); }
pass() { echo "PASS  $1"; }

[ -x "$rageta" ] || { echo "FAIL  no rageta at $rageta"; exit 1; }
[ -f "$lib" ] || { echo "FAIL  no case library $lib"; exit 1; }

# Copy of the case with entry (1, 2) of one table scaled by a factor or
# replaced by a word. The group is three_state_disable, three_state_enable or
# combinational (the data arc from A).
edited() {
  local group=$1 table=$2 factor=$3 out=$4
  python3 - "$lib" "$out" "$factor" "$group" "$table" <<'PY' || return 1
import re, sys
source, out, factor, group, table = sys.argv[1:]
text = open(source).read()
cell = text.index("cell (sg13g2_ebufn_2)")
marker = 'related_pin : "A";' if group == "combinational" else "timing_type : %s;" % group
start = text.index("values (", text.index(table + " (", text.index(marker, cell)))
end = text.index(");", start)
rows = re.findall(r'"([^"]*)"', text[start:end])
numbers = rows[1].split(",")
if factor == "garbled":
    numbers[2] = " twelve"
else:
    numbers[2] = " %.6g" % (float(numbers[2]) * float(factor))
rows[1] = ",".join(numbers)
block = "values ( \\\n" + ", \\\n".join('          "%s"' % row for row in rows) + " \\\n        "
open(out, "w").write(text[:start] + block + text[end:])
print("test: %s %s entry (1, 2) set to%s" % (group, table, numbers[2]))
PY
}

# Copy of the case with one line of the cell changed by a regular expression
replaced() {
  local pattern=$1 replacement=$2 out=$3
  python3 - "$lib" "$out" "$pattern" "$replacement" <<'PY' || return 1
import re, sys
source, out, pattern, replacement = sys.argv[1:]
text = open(source).read()
cell = text.index("cell (sg13g2_ebufn_2)")
changed, count = re.subn(pattern, replacement, text[cell:], count=1, flags=re.M)
if count != 1:
    sys.exit("pattern not found: " + pattern)
open(out, "w").write(text[:cell] + changed)
PY
}

run_check() {
  local label=$1 library=$2
  "$rageta" three-state-check --lib "$library" --netlists "$case_dir" --corner typ --build "$work/$label" \
    > "$work/$label.txt" 2>&1
}

label="as_written"
echo "----  $label"
if run_check "$label" "$lib"; then
  pass "$label passes"
else
  fail "$label: the check failed"; cat "$work/$label.txt"
fi

# One table edited; it must fail at its grid point alone
expect_table_fails() {
  local label=$1 group=$2 table=$3 edit=$4
  echo "----  $label"
  edited "$group" "$table" "$edit" "$work/$label.lib" || { fail "$label: could not write the copy"; return; }
  if run_check "$label" "$work/$label.lib"; then
    fail "$label: the check passed"
  elif grep -q " $group $table at the grid point .*FAIL" "$work/$label.txt" &&
       [ "$(grep -c ": FAIL" "$work/$label.txt")" -eq 1 ]; then
    pass "$label fails on that table only"
  else
    fail "$label: not failed on its table alone"; cat "$work/$label.txt"
  fi
}

expect_table_fails disable_cell_rise_times_1.1 three_state_disable cell_rise 1.1
expect_table_fails disable_cell_fall_times_0.9 three_state_disable cell_fall 0.9
expect_table_fails disable_rise_transition_times_1.1 three_state_disable rise_transition 1.1
expect_table_fails enable_cell_fall_times_1.1 three_state_enable cell_fall 1.1
expect_table_fails data_fall_transition_times_0.9 combinational fall_transition 0.9

# The disable group's rise and fall transitions swapped
label="disable_transitions_swapped"
echo "----  $label"
python3 - "$lib" "$work/$label.lib" <<'PY'
import sys
text = open(sys.argv[1]).read()
group = text.index("timing_type : three_state_disable;", text.index("cell (sg13g2_ebufn_2)"))
rise = text.index("rise_transition (", group)
fall = text.index("fall_transition (", group)
# both names have the same length, so each position stays where it was
text = text[:rise] + "fall_transition" + text[rise + len("rise_transition"):]
text = text[:fall] + "rise_transition" + text[fall + len("fall_transition"):]
open(sys.argv[2], "w").write(text)
PY
if run_check "$label" "$work/$label.lib"; then
  fail "$label: the check passed"
elif grep -q "three_state_disable rise_transition .*FAIL" "$work/$label.txt" &&
     grep -q "three_state_disable fall_transition .*FAIL" "$work/$label.txt"; then
  pass "$label fails on both transitions"
else
  fail "$label: not failed on the transitions"; cat "$work/$label.txt"
fi

label="garbled"
echo "----  $label"
edited three_state_disable cell_rise garbled "$work/$label.lib" || fail "$label: could not write the copy"
if run_check "$label" "$work/$label.lib"; then
  fail "$label: the check passed"
elif grep -q "twelve" "$work/$label.txt"; then
  pass "$label fails naming the entry"
else
  fail "$label: wrong failure"; cat "$work/$label.txt"
fi

# Copies whose cell lacks what the check needs, each a clear error
expect_refused() {
  local label=$1 pattern=$2 replacement=$3 message=$4
  echo "----  $label"
  replaced "$pattern" "$replacement" "$work/$label.lib" || { fail "$label: could not write the copy"; return; }
  if run_check "$label" "$work/$label.lib"; then
    fail "$label: the check passed"
  elif grep -q "$message" "$work/$label.txt"; then
    pass "$label is refused"
  else
    fail "$label: wrong failure"; cat "$work/$label.txt"
  fi
}

expect_refused z_without_rise_capacitance '^ *rise_capacitance : [0-9.e-]+;\n' '' "needs its rise_capacitance"
expect_refused a_without_driver_waveform '^ *driver_waveform_rise : "rageta_driver_rise";\n' '' "no driver waveform"
expect_refused pin_capacitance_past_least_load '^( *rise_capacitance : )[0-9.e-]+;' '\g<1>0.0055;' "is not above the pin's own"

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

# The deliberate test bug: a copy of the project's bench folder whose check
# deck has no pull resistor
label="no_pull_resistor"
echo "----  $label"
mkdir -p "$work/tree"
cp -r "$root/bench" "$work/tree/"
if ! patch -s -p1 -d "$work/tree" < "$root/tests/checks/three_state_no_pull.patch"; then
  fail "$label: the patch does not apply"
elif RAGETA_ROOT="$work/tree" run_check "$label" "$lib"; then
  fail "$label: the check passed"
elif grep -q "meas tran delay .* failed" "$work/$label.txt" && ! grep -q ": pass" "$work/$label.txt"; then
  pass "$label fails to measure"
else
  fail "$label: wrong failure"; cat "$work/$label.txt"
fi

echo "three-state check tests: $failed failed"
rm -rf "$work"
[ "$failed" -eq 0 ]
