# Keeper doubler for the margin test case

# Writes a copy of an extracted netlist with w, ad, as, pd and ps doubled on
# the devices named in the variable keepers, for tests/margin.test:
#   awk -v keepers="X3 X6 X9 X11" -f double_keepers.awk NETLIST > CASE
# It fails when a named device is missing or lacks one of the five values.

BEGIN {
    count = split(keepers, names, " ")
    if (count == 0) {
        print "double_keepers: no keeper named" > "/dev/stderr"
        exit 2
    }
    for (i = 1; i <= count; i++) {
        wanted[names[i]] = 1
    }
    list = names[1]
    for (i = 2; i <= count; i++) {
        list = list ", " names[i]
    }
}

# Replace the title line
FNR == 1 && /^\*/ {
    sub(/, extracted by Magic$/, "")
    print $0 " as extracted, with w, ad, as, pd and ps of every keeper finger (" list ") doubled, written by tests/cases/margin/double_keepers.awk"
    next
}

# Double the keepers' sizes
$1 in wanted {
    found[$1] = 1
    doubled = 0
    for (field = 2; field <= NF; field++) {
        if (split($field, pair, "=") == 2 && (pair[1] == "w" || pair[1] == "ad" || pair[1] == "as" || pair[1] == "pd" || pair[1] == "ps")) {
            $field = pair[1] "=" sprintf("%.10g", 2 * pair[2])
            doubled++
        }
    }
    if (doubled != 5) {
        print "double_keepers: " $1 " has " doubled " of w, ad, as, pd and ps" > "/dev/stderr"
        failed = 1
    }
}

{ print }

END {
    for (name in wanted) {
        if (!(name in found)) {
            print "double_keepers: no device " name > "/dev/stderr"
            failed = 1
        }
    }
    exit failed ? 2 : 0
}
