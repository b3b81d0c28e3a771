#!/bin/sh
# LEF abstract of a drawn cell, written by Magic from its GDS: size, pins on their metal, the rest as obstructions
# usage: tools/write_lef.sh CELL [GDS] [LEF]
set -e
cell=$1
gds=${2:-build/gds/$cell.gds}
lef=${3:-build/lef/$cell.lef}
[ -f "$gds" ] || { echo "write_lef: no $gds" >&2; exit 1; }
mkdir -p "$(dirname "$lef")"
script=$(mktemp --suffix=.tcl)
trap 'rm -f "$script"' EXIT
cat > "$script" <<TCL
gds readonly true
gds read $gds
load $cell
select top cell
port makeall
lef write $lef -hide
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$script" > "$lef.log" 2>&1
grep -q "^MACRO $cell\$" "$lef" || { echo "write_lef: Magic wrote no macro $cell (see $lef.log)" >&2; exit 1; }
echo "$lef"
