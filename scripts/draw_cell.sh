#!/bin/bash
# Cell drawing runner

# Runs one drawing script of cells/draw/ in Magic and writes the .mag it
# saves to OUT. Magic runs in a private folder with a home of its own,
# because Magic 8.3.629 crashes when HOME is unset.

set -u -o pipefail

script=$(basename "$0")
rcfile=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc

fail() {
    echo "$script: $*" >&2
    exit 1
}

# Check arguments and tools
[ $# -eq 2 ] || fail "usage: $script DRAWING OUT"
drawing=$1
out=$2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$rcfile" ] || fail "no magicrc at $rcfile"
command -v magic >/dev/null || fail "magic is not on PATH"
command -v timeout >/dev/null || fail "timeout is not on PATH"
[ -f "$drawing" ] || fail "no drawing script $drawing"
cell=$(basename "$drawing" .tcl)
drawing=$(realpath "$drawing")

work=$(mktemp -d "${TMPDIR:-/tmp}/draw_cell.XXXXXX") || fail "cannot make a temporary folder"
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/home"

# Wrap the drawing so that any Tcl error ends Magic with a status
cat >"$work/run.tcl" <<'TCL'
if {[catch {source $env(DRAW_SCRIPT)} message]} {
    puts stderr "draw error: $message"
    exit 2
}
exit 0
TCL

# Draw the cell
echo "draw_cell: drawing $cell"
(
    cd "$work" &&
    HOME="$work/home" DRAW_SCRIPT="$drawing" DRAW_OUTPUT="$work" \
        timeout 120 magic -dnull -noconsole -rcfile "$rcfile" "$work/run.tcl"
) </dev/null >"$work/magic.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    grep -i -e 'error' -e 'usage' "$work/magic.log" | head -n 20 >&2
    fail "magic exited with status $status on $cell"
fi
if grep -q -i -e 'error' -e 'usage:' "$work/magic.log"; then
    grep -i -e 'error' -e 'usage:' "$work/magic.log" | head -n 20 >&2
    fail "magic reported an error while drawing $cell"
fi

# Check the layout and move it in place
mag=$work/$cell.mag
[ -s "$mag" ] || fail "magic saved no $cell.mag"
[ "$(head -n 1 "$mag")" = "magic" ] || fail "$cell.mag is not a Magic layout"
grep -q '^timestamp 1700000000$' "$mag" || fail "$cell.mag does not carry the fixed timestamp"
grep -q '^<< end >>$' "$mag" || fail "$cell.mag is not closed"
mkdir -p "$(dirname "$out")" || fail "cannot make the folder of $out"
cp "$mag" "$out.partial" && mv -f "$out.partial" "$out" || fail "cannot write $out"
echo "draw_cell: wrote $out"
