#!/usr/bin/env bash
# Each block's shortest bench once at the corner crossings that the specification's ranges allow.
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
OUT=build/sim/crossings
BENCHES=${BENCHES:-"power hold sense write_margin column_read"}

# CROSSING CORNERS
# name, locked corner it starts from, and what moves
CROSSINGS=(
    "ss_hot ss_cold --at temp=85"
    "ff_cold ff_hot --at temp=-20"
    "sf_hot sf_cold --at temp=85"
    "fs_cold fs_hot --at temp=-20 --at vdd=1.32"
)

status=0
for bench in $BENCHES; do
    config=signoff/pirstandbyram.toml
    [ "$bench" = column_read ] && config=signoff/column.toml

    # benches whose rows take mismatch samples run two of them, the others run nominal
    samples=0
    case $bench in hold|sense|write_margin) samples=2 ;; esac
    for crossing in "${CROSSINGS[@]}"; do
        read -r name corner moves <<< "$crossing"
        echo "== $bench at $name ($corner $moves)"
        # shellcheck disable=SC2086
        $SIGNOFF sim "$config" "$bench" --corner "$corner" $moves --samples "$samples" -j 2 --out "$OUT/$bench-$name" \
            | grep -v "^Not a sign-off" || status=1
    done
done
exit $status
