#!/bin/bash
# GDS writer for one cell

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
rcfile=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc

fail() {
    echo "write_gds.sh: $*" >&2
    exit 1
}

# Check arguments and tools
[ $# -eq 2 ] || fail "usage: write_gds.sh MAG OUT"
mag=$1
out=$2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$rcfile" ] || fail "no magicrc at $rcfile"
command -v magic >/dev/null || fail "magic is not on PATH"
command -v timeout >/dev/null || fail "timeout is not on PATH"
[ -f "$mag" ] || fail "no layout $mag"
[ "$(head -n 1 "$mag")" = "magic" ] || fail "$mag is not a Magic layout"

mag=$(realpath "$mag")
cell=$(basename "$mag" .mag)

# Name the source by its path in the project
source_name=$(realpath --relative-to="$root" "$mag")
case $source_name in
    ../*) source_name=$(basename "$mag") ;;
esac

# Make a private folder and home
work=$(mktemp -d "${TMPDIR:-/tmp}/write_gds.XXXXXX") || fail "cannot make a temporary folder"
partial=""
trap 'rm -rf "$work"; [ -z "$partial" ] || rm -f "$partial"' EXIT
mkdir -p "$work/home"

# Write the Magic script
# Turn file locking off, because a cell that another Magic holds opens read-only.
# Give gds write an absolute path, because Magic puts a relative one beside the .mag.
cat >"$work/gds.tcl" <<'TCL'
if {[catch {
    locking disable
    load $env(GDS_SOURCE)
    set loaded [cellname list window]
    if {$loaded ne $env(GDS_CELL)} {
        error "loaded cell $loaded, not $env(GDS_CELL)"
    }
    gds write $env(GDS_TARGET)
} message]} {
    puts stderr "write_gds error: $message"
    exit 2
}
exit 0
TCL

# Run Magic on the cell
# Magic 8.3.629 crashes when HOME is unset, so it gets a private one.
echo "write_gds: streaming $source_name"
(
    cd "$work" &&
    HOME="$work/home" GDS_SOURCE="${mag%.mag}" GDS_CELL="$cell" GDS_TARGET="$work/$cell.gds" \
        timeout 120 magic -dnull -noconsole -rcfile "$rcfile" "$work/gds.tcl"
) </dev/null >"$work/magic.log" 2>&1
status=$?
gds=$work/$cell.gds

# Check the run and the GDS
if [ $status -ne 0 ]; then
    grep -i 'error' "$work/magic.log" | head -n 20 >&2
    fail "magic exited with status $status on $source_name"
fi
if grep -q -e 'format error' -e 'Creating new cell' "$work/magic.log"; then
    grep -e 'format error' -e 'Creating new cell' -e 'must be' "$work/magic.log" >&2
    fail "magic could not read $source_name"
fi
grep -q 'read-only' "$work/magic.log" && fail "magic opened $source_name read-only"
[ -s "$gds" ] || fail "magic wrote no GDS for $source_name"

# Write the GDS beside OUT and move it in place
mkdir -p "$(dirname "$out")" || fail "cannot make the folder of $out"
partial=$(mktemp "$(dirname "$out")/.$(basename "$out").XXXXXX") || fail "cannot write beside $out"
cp "$gds" "$partial" || fail "cannot write $out"
chmod "$(printf '%o' $((0666 & ~$(umask))))" "$partial"
mv -f "$partial" "$out" || fail "cannot move the GDS to $out"
partial=""
echo "write_gds: wrote $out"
