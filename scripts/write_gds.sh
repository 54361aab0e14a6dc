#!/bin/bash
# GDS writer for one cell

set -u -o pipefail
. "$(dirname "${BASH_SOURCE[0]}")/magic_view.sh"

view_start "$@"

# Stream the cell
echo "write_gds: streaming $source_name"
view_run "gds write" "$work/$cell.gds"
gds=$work/$cell.gds
[ -s "$gds" ] || fail "magic wrote no GDS for $source_name"

# Move the GDS in place
view_partial
cp "$gds" "$partial" || fail "cannot write $out"
view_finish
echo "write_gds: wrote $out"
