#!/bin/bash
set -euo pipefail

root=$PWD
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/decoder/base
reports=$work/reports/ihp-sg13g2/decoder/base

# place and route from a clean tree
rm -rf "$work"
mkdir -p "$work"
if ! BAYSTEER_ROOT=$root make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    exit 1
fi

# routing violations left
test -f "$reports/5_route_drc.rpt"
drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)

# timing at each corner
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    REPORT_CORNER=$corner REPORT_RESULTS=$results REPORT_LIB_FILES=$lib \
        REPORT_SDC=$root/flow/decoder.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1
done

# figures of both sessions, every one of which must be there
declare -A figure
for corner in slow fast; do
    for name in setup_ns hold_ns electrical_violations antenna_violations \
            cells cell_area_um2 core_area_um2 utilisation_pct; do
        line=$(grep -E "^$name = -?[0-9.]+$" "$work/report_$corner.log") || {
            echo "$name missing from $work/report_$corner.log" >&2
            exit 1
        }
        figure[$corner.$name]=${line##* = }
    done
done

lower() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}

antenna=${figure[slow.antenna_violations]}
electrical=$(( ${figure[slow.electrical_violations]} + ${figure[fast.electrical_violations]} ))

echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "electrical_violations = $electrical"
echo "violations = $(( drc + antenna + electrical ))"
for corner in slow fast; do
    echo "setup_${corner}_ns = ${figure[$corner.setup_ns]}"
    echo "hold_${corner}_ns = ${figure[$corner.hold_ns]}"
done
echo "slack_slow_ns = $(lower ${figure[slow.setup_ns]} ${figure[slow.hold_ns]})"
echo "slack_fast_ns = $(lower ${figure[fast.setup_ns]} ${figure[fast.hold_ns]})"
for name in cells cell_area_um2 core_area_um2 utilisation_pct; do
    echo "$name = ${figure[slow.$name]}"
done
