#!/bin/sh
# usage: run_corner.sh deck.sp corner; writes the corner copy and log to /tmp/trim_dac
deck=$1
corner=${2:-tt}
case $corner in
  tt) section=tt; temp=27; vsup=1.8 ;;
  ss) section=ss; temp=-40; vsup=1.62 ;;
  ff) section=ff; temp=125; vsup=1.98 ;;
  *) echo "unknown corner $corner"; exit 1 ;;
esac
here=$(cd "$(dirname "$0")" && pwd)
out=${RUN_DIR:-/tmp/trim_dac}
mkdir -p "$out"
name=$(basename "$deck" .sp)_$corner
sed -e "s#sky130.lib.spice tt#sky130.lib.spice $section#" \
    -e "s#^.temp 27#.temp $temp#" \
    -e "s#^.param vsup=1.8#.param vsup=$vsup#" \
    -e "s#\.\./\.\./spice/#$here/../../spice/#" \
    "$here/$(basename "$deck")" > "$out/$name.sp"
cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1
grep -E " = " "$name.log" | grep -v -E "^(Note|Warning)"
