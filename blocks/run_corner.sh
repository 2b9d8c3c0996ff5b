#!/bin/sh
# usage: blocks/run_corner.sh blocks/BLOCK/DECK.sp tt|ss|ff; the corner copy and its log go to /tmp/BLOCK
deck=$1
corner=${2:-tt}
case $corner in
  tt) section=tt; temp=27; vsup=1.8 ;;
  ss) section=ss; temp=-40; vsup=1.62 ;;
  ff) section=ff; temp=125; vsup=1.98 ;;
  *) echo "unknown corner $corner"; exit 1 ;;
esac
folder=$(cd "$(dirname "$deck")" && pwd)
out=${RUN_DIR:-/tmp/$(basename "$folder")}
mkdir -p "$out"
name=$(basename "$deck" .sp)_$corner
sed -e "s#sky130.lib.spice tt#sky130.lib.spice $section#" \
    -e "s#^.temp 27#.temp $temp#" \
    -e "s#^.param vsup=1.8#.param vsup=$vsup#" \
    -e "s#^.param vdd=1.8#.param vdd=$vsup#" \
    -e "s#\.\./\.\./spice/#$folder/../../spice/#" \
    "$folder/$(basename "$deck")" > "$out/$name.sp"
cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1
grep -E " = " "$name.log" | grep -v -E "^(Note|Warning)"
