#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
trap 'exit 130' INT TERM

# COPY AND SUITE
# Every run starts from one snapshot of the tree, so that edits made meanwhile reach none of them.
rsync -a --exclude .git --exclude build --exclude __pycache__ --exclude .pytest_cache "$root/" "$work/tree/"
copy() {
    cp -a "$work/tree" "$1"
}

# Runs the suite in a copy, keeps its failed tests in COPY.failed and returns pytest's status.
suite() {
    (cd "$1" && python3 -m pytest -q -rf -p no:cacheprovider tests) > "$1.log" 2>&1
    local status=$?
    grep '^FAILED ' "$1.log" | cut -d ' ' -f 2 | sort > "$1.failed"
    return "$status"
}

# CLEAN TREE
copy "$work/clean"
suite "$work/clean"
clean=$?
if [ "$clean" -eq 0 ]; then
    echo "clean tree: passes"
else
    echo "clean tree: fails (pytest status $clean, $(wc -l < "$work/clean.failed") failed: $(tr '\n' ' ' < "$work/clean.failed"))"
fi

# SLIPS
# A slip counts as caught only by a test that passes on the clean tree.
patches=("$work"/tree/tests/slips/*.patch)
if [ ! -e "${patches[0]}" ]; then
    echo "no patch in tests/slips"
    exit 1
fi
missed=0
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    copy "$work/$name"
    if ! (cd "$work/$name" && git apply "$patch") > "$work/$name.apply" 2>&1; then
        echo "$name: does not apply ($(head -n 1 "$work/$name.apply"))"
        missed=$((missed + 1))
        continue
    fi
    suite "$work/$name"
    status=$?
    comm -13 "$work/clean.failed" "$work/$name.failed" > "$work/$name.caught"
    caught=$(wc -l < "$work/$name.caught")
    # pytest exits 1 when tests fail; any other status is an error of the run, not a catch.
    if [ "$status" -eq 1 ] && [ "$caught" -gt 0 ]; then
        echo "$name: caught by $caught ($(head -n 3 "$work/$name.caught" | tr '\n' ' ' | sed 's/ $//'))"
    elif [ "$status" -le 1 ]; then
        echo "$name: missed"
        missed=$((missed + 1))
    else
        echo "$name: pytest status $status, not a catch ($(tail -n 1 "$work/$name.log"))"
        missed=$((missed + 1))
    fi
done
echo "slips missed: $missed of ${#patches[@]}"
test "$missed" -eq 0 && test "$clean" -eq 0
