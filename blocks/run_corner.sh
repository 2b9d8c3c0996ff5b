#!/bin/sh
# usage: blocks/run_corner.sh blocks/BLOCK/DECK.sp tt|ss|ff; the corner copy and its log go to RUN_DIR (default /tmp/BLOCK)
deck=$1
corner=${2:-tt}
folder=$(cd "$(dirname "$deck")" && pwd)
out=${RUN_DIR:-/tmp/$(basename "$folder")}
exec python3 "$(dirname "$0")/crossed_corners.py" --deck "$folder/$(basename "$deck")" --corner "$corner" --work "$out"
