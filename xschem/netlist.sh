#!/usr/bin/env bash
# Netlist of one bench schematic, checked
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: xschem/netlist.sh SCHEMATIC FOLDER" >&2
    exit 2
fi
schematic=$1
folder=$2
here=$(cd "$(dirname "$0")" && pwd)
name=$(basename "$schematic" .sch)
netlist=$folder/$name.spice
log=$folder/$name.xschem.log

# Drop the netlist and show xschem's output
fail() {
    echo "netlist: FAIL $schematic: $1" >&2
    [ -f "$log" ] && sed 's/^/  xschem: /' "$log" >&2
    rm -f "$netlist"
    exit 1
}

if ! command -v xschem >/dev/null; then
    echo "netlist: FAIL xschem is not installed" >&2
    exit 1
fi

# Remove the old netlist, so that a run that writes none fails
mkdir -p "$folder"
rm -f "$netlist"

# Netlist in batch, with no X and no readline, since make gives xschem no terminal
echo "netlist: $schematic -> $netlist"
xschem --rcfile "$here/xschemrc" --netlist --spice --quit --no_x --no_readline --netlist_path "$folder" "$schematic" \
    </dev/null >"$log" 2>&1 || fail "xschem exited with status $?"

# Read xschem's complaints, since it ends with status 0 after a malformed record or a missing symbol
if grep -Eiq 'skip record|malformed|not found|unable to open|error' "$log"; then
    fail "xschem reported errors"
fi

# Check the title, the end, the symbols and the cell
[ -s "$netlist" ] || fail "xschem wrote no netlist"
case $(head -n 1 "$netlist") in
    "** sch_path: "*/"$name.sch") ;;
    *) fail "line 1 of $netlist is not the title naming $name.sch" ;;
esac
[ "$(tail -n 1 "$netlist")" = ".end" ] || fail "$netlist does not end with .end"
if grep -q 'IS MISSING' "$netlist"; then
    fail "a symbol is missing"
fi
grep -q '^x' "$netlist" || fail "$netlist instantiates no cell"

# Fail on a pin without a label or wire, which xschem names netN and leaves open without a word
if grep -v '^\*' "$netlist" | grep -Eq '(^|[[:space:]])net[0-9]+([[:space:]]|$)'; then
    fail "a pin of $schematic meets no label or wire"
fi
echo "netlist: $netlist has $(wc -l <"$netlist") lines"
