#!/usr/bin/env bash
# Runs each test target and prints one closing count.
set -u
make=$1
shift
passed=0
failed=0
for target in "$@"; do
    if "$make" --no-print-directory "$target"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $target"
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
