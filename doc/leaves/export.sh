#!/usr/bin/env bash
# Writes doc/leaves/CELL.png, a picture of each leaf's schematic for the datasheet (make leaf-png):
# xschem's own SVG export, which runs without an X display (-x), of an area that holds everything
# drawn in the .sch (wires, instances, texts, with room for the kit symbols' texts), then
# rsvg-convert (Debian's librsvg2-bin) to PNG and ImageMagick's convert to trim it and keep it small.
# (xschem --svg alone exports its default view, which left texts out: the area is given here.)
#   bash doc/leaves/export.sh CELL...
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in xschem rsvg-convert convert; do
  command -v "$tool" >/dev/null 2>&1 || { echo "export.sh: $tool is missing"; exit 1; }
done
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
tmp=build/leaves
mkdir -p "$tmp" "$HOME/.xschem"
for cell in "$@"; do
  sch=xschem/$cell.sch
  [ -f "$sch" ] || { echo "export.sh: no $sch"; exit 1; }
  # extent of wires (N), instances (C, 150 units each way for the symbol and its texts) and
  # texts (T, about 26 units a character and 40 a line at size 1), in schematic units
  read -r x1 y1 x2 y2 < <(awk '
    function take(xa, ya, xb, yb) {
      if (!n || xa < X1) X1 = xa; if (!n || ya < Y1) Y1 = ya
      if (!n || xb > X2) X2 = xb; if (!n || yb > Y2) Y2 = yb; n = 1 }
    /^N / { take(($2 < $4 ? $2 : $4), ($3 < $5 ? $3 : $5), ($2 > $4 ? $2 : $4), ($3 > $5 ? $3 : $5)) }
    /^C \{/ { match($0, /\} -?[0-9.]+ -?[0-9.]+ /); split(substr($0, RSTART + 2, RLENGTH - 2), p, " ")
              take(p[1] - 150, p[2] - 150, p[1] + 150, p[2] + 150) }
    /^T \{/ { i = index($0, "} "); t = substr($0, 4, i - 4); split(substr($0, i + 2), p, " ")
              take(p[1], p[2], p[1] + length(t) * 26 * p[5], p[2] + 40 * p[6]) }
    END { if (!n) exit 1; printf "%d %d %d %d\n", X1 - 40, Y1 - 40, X2 + 40, Y2 + 40 }' "$sch")
  # the kit resistors print a long value expression to their right
  if grep -q 'sg13g2_pr/r\(high\|ppd\|sil\)' "$sch"; then x2=$((x2 + 500)); fi
  w=$((x2 - x1)); h=$((y2 - y1))
  rm -f "$tmp/$cell.svg"
  xschem -q -x --rcfile "$rc" \
    --tcl "set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$PWD/xschem" \
    --command "xschem print svg $PWD/$tmp/$cell.svg $w $h $x1 $y1 $x2 $y2; exit" "$sch" >/dev/null
  [ -s "$tmp/$cell.svg" ] || { echo "export.sh: xschem wrote no SVG of $cell"; exit 1; }
  rsvg-convert -b white "$tmp/$cell.svg" -o "$tmp/$cell.png"
  convert "$tmp/$cell.png" -trim -bordercolor white -border 16 "$tmp/${cell}_trim.png"
  # a schematic more than 6000 units wide (ptd_ret's nine latches) can't be read at 2400 px
  width=$(identify -format '%w' "$tmp/${cell}_trim.png")
  if [ "$width" -gt 6000 ]; then
    rm -f "doc/leaves/$cell.png"
    echo "doc/leaves/$cell.png not written: $width px wide, unreadable when shrunk"
    continue
  fi
  convert "$tmp/${cell}_trim.png" -resize '2400x2400>' -colors 64 "doc/leaves/$cell.png"
  echo "doc/leaves/$cell.png"
done
