#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# corner.sh    kit model header for one corner of the block benches
# ------------------------------------------------------------------------------
# Writes the same set of SKY130 model files that sign-off loads for a corner,
# so the block decks in benches/ can be run by plain ngspice while designing.
set -euo pipefail

corner=${1:?usage: corner.sh tt|ss|ff|ss_cold|ff_hot|ff_rc_high|ss_rc_low}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

case $corner in
  tt) fet=tt; rc=typical; pr=nom;  vdd=1.80; temp=27  ;;
  ss) fet=ss; rc=high;    pr=high; vdd=1.71; temp=105 ;;
  ff) fet=ff; rc=low;     pr=low;  vdd=1.89; temp=-40 ;;

  # crossings of the specification's ranges, run outside CI
  ss_cold)    fet=ss; rc=high; pr=high; vdd=1.71; temp=-40 ;;
  ff_hot)     fet=ff; rc=low;  pr=low;  vdd=1.71; temp=105 ;;
  ff_rc_high) fet=ff; rc=high; pr=high; vdd=1.89; temp=-40 ;;
  ss_rc_low)  fet=ss; rc=low;  pr=low;  vdd=1.71; temp=105 ;;
  *)  echo "corner.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

cat <<TEXT
* $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$pr.spice
.include $kit/continuous/parameters_cap_$pr.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.temp $temp
.param vdd=$vdd
TEXT
