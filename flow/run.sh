#!/usr/bin/env bash
# usage: flow/run.sh WORK_DIR
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/ldd_seq/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# stock flow
# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }

# routed netlist, clock loads and violations
cat > "$work/check.tcl" <<TCL
read_db $results/6_final.odb
set loads 0
foreach iterm [[[[ord::get_db_block] findBTerm clk] getNet] getITerms] {
  set master [[[\$iterm getInst] getMaster] getName]
  if {![string match sky130_fd_sc_hd__dlclkp_* \$master] || [[\$iterm getMTerm] getName] ne "CLK"} {
    puts stderr "clk drives [[\$iterm getInst] getName] ([set master]) after routing"
    exit 1
  }
  incr loads
}
if {\$loads != 1} {
  puts stderr "clk drives \$loads clock gates after routing"
  exit 1
}
set metrics [read [open $work/logs/sky130hd/ldd_seq/base/5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} \$metrics -> drc]} {
  puts stderr "no DRC count in the detailed routing metrics"
  exit 1
}
puts "route_violations = [expr {\$drc + [check_antennas]}]"
write_cdl -masters $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $work/ldd_seq.cdl
TCL
openroad -no_init -exit -threads 1 "$work/check.tcl" > "$work/check.log" 2>&1 \
    || { cat "$work/check.log" >&2; fail "the check of the routed design failed"; }
grep -E '^route_violations = [0-9]+$' "$work/check.log" || fail "no route_violations in $work/check.log"
cp "$results/6_final.spef" "$work/ldd_seq.spef"

# slack, each Liberty corner alone, 5% derate
for corner in slow fast; do
    case $corner in
        slow) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $liberty
read_verilog $results/6_final.v
link_design ldd_seq
set ::clock_tree_built 1
read_sdc $flow_dir/ldd_seq.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
with_output_to_variable problems { check_setup -verbose }
if {\$problems ne ""} {
  puts stderr \$problems
  exit 1
}
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
    sta -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { cat "$work/sta_$corner.log" >&2; fail "OpenSTA failed at the $corner corner"; }
    for check in setup:max hold:min; do
        slack=$(sed -n "s/^worst slack ${check#*:} \(-\?[0-9.]\+\)$/\1/p" "$work/sta_$corner.log")
        [[ -n $slack ]] || fail "no ${check%:*} slack in $work/sta_$corner.log"
        echo "${check%:*}_slack_${corner}_ns = $slack"
    done
done
