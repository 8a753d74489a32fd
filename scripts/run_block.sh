#!/bin/sh
# Usage: scripts/run_block.sh CORNER DECK (output in build/run_block/DECK/CORNER)
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CORNER DECK" >&2
    exit 2
fi
corner=$1
deck=$2

# CORNERS: transistors, resistors, capacitors, supply, temperature
case $corner in
    tt)           set -- tt typ typ 1.2 27 ;;
    ss_cold)      set -- ss wcs wcs 1.08 -40 ;;
    ff_hot)       set -- ff bcs bcs 1.32 85 ;;
    ss_hot)       set -- ss wcs wcs 1.2 85 ;;
    ff_cold)      set -- ff bcs bcs 1.08 -40 ;;
    ff_hot_1v08)  set -- ff bcs bcs 1.08 85 ;;
    sf)           set -- sf typ typ 1.2 27 ;;
    fs)           set -- fs typ typ 1.2 27 ;;
    ss_cold_bcs)  set -- ss bcs bcs 1.08 -40 ;;
    ff_hot_wcs)   set -- ff wcs wcs 1.32 85 ;;
    *) echo "unknown corner: $corner" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
deck_dir=$(cd "$(dirname "$deck")" && pwd)
run=$root/build/run_block/$(basename "$deck" .sp)/$corner
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run"

cat > "$run/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
END

# The copy leaves the deck's folder, so relative includes are made absolute.
sed -e "s/ mos_tt\$/ mos_$1/" -e "s/ res_typ\$/ res_$2/" -e "s/ cap_typ\$/ cap_$3/" \
    -e "s/^\.param vdd=.*/.param vdd=$4\n.temp $5/" \
    -e "s|^\.include \([^/]\)|.include $deck_dir/\1|" \
    "$deck" > "$run/deck.sp"

cd "$run"
# ngspice -b exits 0 after a failed measure, so its error lines are checked too.
if ! ngspice -b deck.sp > run.log 2>&1 || grep -q -e '^Error' -e 'failed!' run.log; then
    grep -e '^Error' -e 'failed!' run.log >&2 || tail -20 run.log >&2
    exit 1
fi
grep -E '^[a-z_][a-z0-9_]* = ' run.log
