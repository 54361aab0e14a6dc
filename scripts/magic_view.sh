# Magic view writer parts

# write_lef.sh and write_gds.sh source this file. It checks the arguments and
# tools, makes a private folder and home, runs Magic on one cell with one
# write command, checks Magic's log, and moves a finished view in place.

script=$(basename "$0")
name=${script%.sh}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
rcfile=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc

fail() {
    echo "$script: $*" >&2
    exit 1
}

# Check arguments, tools and the layout, and make the private folder
view_start() {
    [ $# -eq 2 ] || fail "usage: $script MAG OUT"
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

    work=$(mktemp -d "${TMPDIR:-/tmp}/$name.XXXXXX") || fail "cannot make a temporary folder"
    partial=""
    trap 'rm -rf "$work"; [ -z "$partial" ] || rm -f "$partial"' EXIT
    mkdir -p "$work/home"
}

# Run Magic on the cell with one write command, such as "lef write", whose
# last argument is the target file, and check its log.
# Turn file locking off, because a cell that another Magic holds opens
# read-only, and lef write then leaves out the VERSION header. Give the write
# an absolute path, because Magic puts a relative one beside the .mag.
# Magic 8.3.629 crashes when HOME is unset, so it gets a private one.
view_run() {
    local command=$1
    local target=$2
    cat >"$work/view.tcl" <<'TCL'
if {[catch {
    locking disable
    load $env(VIEW_SOURCE)
    set loaded [cellname list window]
    if {$loaded ne $env(VIEW_CELL)} {
        error "loaded cell $loaded, not $env(VIEW_CELL)"
    }
    {*}$env(VIEW_COMMAND) $env(VIEW_TARGET)
} message]} {
    puts stderr "$env(VIEW_NAME) error: $message"
    exit 2
}
exit 0
TCL
    (
        cd "$work" &&
        HOME="$work/home" VIEW_SOURCE="${mag%.mag}" VIEW_CELL="$cell" VIEW_COMMAND="$command" \
            VIEW_TARGET="$target" VIEW_NAME="$name" \
            timeout 120 magic -dnull -noconsole -rcfile "$rcfile" "$work/view.tcl"
    ) </dev/null >"$work/magic.log" 2>&1
    local status=$?

    # Check the run
    if [ $status -ne 0 ]; then
        grep -i 'error' "$work/magic.log" | head -n 20 >&2
        fail "magic exited with status $status on $source_name"
    fi
    if grep -q -e 'format error' -e 'Creating new cell' "$work/magic.log"; then
        grep -e 'format error' -e 'Creating new cell' -e 'must be' "$work/magic.log" >&2
        fail "magic could not read $source_name"
    fi
    grep -q 'read-only' "$work/magic.log" && fail "magic opened $source_name read-only"
    return 0
}

# Make a temporary file beside OUT, which view_finish moves in place
view_partial() {
    mkdir -p "$(dirname "$out")" || fail "cannot make the folder of $out"
    partial=$(mktemp "$(dirname "$out")/.$(basename "$out").XXXXXX") || fail "cannot write beside $out"
}

view_finish() {
    chmod "$(printf '%o' $((0666 & ~$(umask))))" "$partial"
    mv -f "$partial" "$out" || fail "cannot move the view to $out"
    partial=""
}
