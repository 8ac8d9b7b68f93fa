#!/usr/bin/env bash
# Tests of the samples' manifest check (rageta manifest-check): the committed
# tree passes; a one-character change to a deck template in a copy of bench/
# fails naming a job of that template and both keys; a sweep that enters no
# deck, a committed library, an aged netlist, a garbled line, a missing
# manifest, a missing job and an extra job each fail with their own message.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rageta=${RAGETA_EXE:-$root/build/cmake/rageta}
manifest="$root/samples/manifest.txt"
work=$(mktemp -d "${TMPDIR:-/tmp}/manifest_check_test.XXXXXX") || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
failed=0

fail() { echo "FAIL  $1"; failed=$((failed + 1)); }
pass() { echo "PASS  $1"; }

[ -x "$rageta" ] || { echo "FAIL  no rageta at $rageta"; exit 1; }
[ -f "$manifest" ] || { echo "FAIL  no manifest $manifest"; exit 1; }

# Sample cells and corners as the Makefile names them
cells=$(make -s -C "$root" --no-print-directory print-sample-cells)
corners=$(make -s -C "$root" --no-print-directory print-sample-corners)
printf 'cells = [%s]\n' "$(echo "$cells" | sed 's/[^,][^,]*/"&"/g; s/,/, /g')" > "$work/cells.toml"

run_check() {
  local label=$1 manifest_file=$2 samples=$3
  shift 3
  env "$@" "$rageta" manifest-check --cells "$work/cells.toml" --corners "$corners" --manifest "$manifest_file" \
    --samples "$samples" --build "$work/$label" > "$work/$label.txt" 2>&1
}

# The run of that label must fail and print every expected text
expect_failure() {
  local label=$1 status=$2
  shift 2
  if [ "$status" -eq 0 ]; then
    fail "$label: passed"
    return
  fi
  for text in "$@"; do
    if ! grep -qF -- "$text" "$work/$label.txt"; then
      fail "$label: output lacks '$text'"
      sed -n '1,20p' "$work/$label.txt"
      return
    fi
  done
  pass "$label"
}

echo "----  unchanged tree"
run_check unchanged "$manifest" "$root/samples"
status=$?
if [ $status -eq 0 ] && grep -q "every one of" "$work/unchanged.txt"; then
  pass "unchanged tree"
else
  fail "unchanged tree (status $status)"
  tail -20 "$work/unchanged.txt"
fi

# Copy bench/ and profiles/ to work/tree_NAME with one sed edit of FILE, and
# fail when the edit changed nothing
edited_tree() {
  local name=$1 file=$2 expression=$3
  mkdir -p "$work/tree_$name"
  cp -r "$root/bench" "$root/profiles" "$work/tree_$name/"
  sed -i "$expression" "$work/tree_$name/$file"
  ! cmp -s "$root/$file" "$work/tree_$name/$file"
}

echo "----  one character of constraint_control.sp changed in a copy"
if edited_tree template bench/templates/constraint_control.sp '0,/Each entry/s//Each entrY/'; then
  run_check template "$manifest" "$root/samples" RAGETA_ROOT="$work/tree_template"
  expect_failure template $? "setup_rising" "holds key" "the code plans" "rebuild the samples"
else
  fail "template edit: the copy was not changed"
fi

echo "----  a sweep that enters no deck changed in a copy"
if edited_tree sweeps bench/sweeps.toml 's/^max_added_per_axis = 8$/max_added_per_axis = 7/'; then
  run_check sweeps "$manifest" "$root/samples" RAGETA_ROOT="$work/tree_sweeps"
  expect_failure sweeps $? "input sweeps of typ has SHA-256" "input sweeps of typ_stress has SHA-256"
else
  fail "sweep edit: the copy was not changed"
fi

echo "----  a committed library changed in a copy of samples"
library_copy="$work/library_samples"
cp -r "$root/samples" "$library_copy"
sed -i '0,/cell (sg13g2_dfrbp_1)/s//cell (sg13g2_dfrbp_1) \/\* edited \*\//' "$library_copy/typ/rageta_samples_typ.lib"
run_check library "$manifest" "$library_copy"
expect_failure library $? "rageta_samples_typ.lib: SHA-256" "is not the one built with the manifest"

echo "----  an aged netlist changed in a copy of samples"
samples="$work/samples"
cp -r "$root/samples" "$samples"
aged=$(ls "$samples"/*_*/netlist/sg13g2_dfrbp_1.sp | head -n 1)
sed -i '0,/dvth=/s/dvth=/dvth=1e-3+/' "$aged"
run_check netlist "$manifest" "$samples"
expect_failure netlist $? "sg13g2_dfrbp_1.sp: differs from the netlist that the code writes"

echo "----  garbled manifest line"
sed '0,/^job /s/^job /jobs /' "$manifest" > "$work/garbled_manifest.txt"
run_check garbled "$work/garbled_manifest.txt" "$root/samples"
expect_failure garbled $? "a line must start with 'job', 'shift', 'input', 'library' or '#'"

echo "----  missing manifest"
run_check missing "$work/none.txt" "$root/samples"
expect_failure missing $? "none.txt: manifest missing"

echo "----  one job line removed"
removed=$(grep -m 1 '^job ' "$manifest" | cut -d' ' -f5-)
grep -vxF -- "$(grep -m 1 '^job ' "$manifest")" "$manifest" > "$work/fewer_manifest.txt"
run_check fewer "$work/fewer_manifest.txt" "$root/samples"
expect_failure fewer $? "job '$removed'" "but missing from"

echo "----  one job line added"
{ cat "$manifest"; echo "job typ sg13g2_dfrbp_1 $(printf '%064d' 0) sg13g2_dfrbp_1 made-up job (typ)"; } > "$work/more_manifest.txt"
run_check more "$work/more_manifest.txt" "$root/samples"
expect_failure more $? "job 'sg13g2_dfrbp_1 made-up job (typ)' (typ, sg13g2_dfrbp_1) is not planned by the code"

rm -rf "$work"
echo "manifest check tests: $failed failed"
[ $failed -eq 0 ]
