#!/usr/bin/env bash
# Applies each deliberate test bug to a copy of the tree and checks that its make target fails
set -uo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=build/planted
rm -rf "$work"
mkdir -p "$work"
missed=0
count=0

for patch in tests/planted/*.patch; do
    name=$(basename "$patch" .patch)
    target=$(sed -n 's/^Target: \([a-z-]*\)$/\1/p' "$patch")
    if [[ -z "$target" ]]; then
        echo "planted $name: no Target line" >&2
        exit 1
    fi
    copy="$work/$name"
    mkdir -p "$copy"
    git ls-files -co --exclude-standard -z | rsync -a --from0 --files-from=- . "$copy/"
    if ! (cd "$copy" && patch -p1 --quiet --no-backup-if-mismatch < "$root/$patch"); then
        echo "planted $name: the patch does not apply" >&2
        exit 1
    fi
    count=$((count + 1))
    if (cd "$copy" && make "$target" > "$root/$work/$name.log" 2>&1); then
        echo "planted $name: MISSED, make $target passed (log: $work/$name.log)"
        missed=$((missed + 1))
    else
        echo "planted $name: caught by make $target"
    fi
done

echo "$((count - missed)) of $count planted bugs caught"
exit $((missed > 0))
