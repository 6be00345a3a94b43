#!/bin/sh
# The lock aid's rule against lock time (RV-3). Each row is a variant of pll_ctrl (K, PMAX, DEADBAND, QUIET,
# DHAND by -G overrides: `make model-variant`) on the parameter file given with the aid's current IS set to a
# multiple of the pump's Icp at VMID, trim 4 (read from the file's pump_v, pump_icp and taps). Per row:
#   worst lock_us with the aid over N = 10..16 from each start: the three taps (`pllmodel sweep`) and VC = VCTRL =
#   0 V and VDD (`pllmodel trace`, 25 us, the sweep's cold-start band and trim); 99 marks a start not locked within
#   20 us (taps) or 25 us (rails);
#   the DR-7 cases of the logic bench on the same variant (FB forced 0.5, 3, 10, 30% fast and slow: no packet at
#   0.5%, packets of the right sign elsewhere) and its bench_errors.
# A last row gives the same starts with the aid disabled (the PFD alone). Every figure is the model's, on the file
# given; the rows are the candidates of RV-3's hand-over (see rtl/pll_fc.sv).
# usage: model/explore.sh PARAMS
set -e
params=${1:?usage: model/explore.sh PARAMS}
test -r "$params" || { echo "explore.sh: cannot read $params" >&2; exit 1; }
out=build/model/explore
mkdir -p $out

# Icp at VMID, trim 4: the file's pump_icp interpolated at its VMID tap
icp=$(awk '$1 == "taps" { vm = $3 } $1 == "pump_v" { n = NF - 1; for (i = 2; i <= NF; i++) v[i-1] = $i }
           $1 == "pump_icp" { for (i = 2; i <= NF; i++) c[i-1] = $i }
           END { if (vm == "" || n < 2) exit 1
                 for (i = 1; i < n; i++) if (vm >= v[i] && vm <= v[i+1]) { printf "%.6e", c[i] + (c[i+1] - c[i]) * (vm - v[i]) / (v[i+1] - v[i]); exit 0 }
                 exit 1 }' "$params") || { echo "explore.sh: no Icp at VMID in $params" >&2; exit 1; }

# one row: LABEL K PMAX DEADBAND QUIET DHAND IS_MULT
row() {
  label=$1; K=$2; P=$3; D=$4; Q=$5; H=$6; m=$7
  make -s model-variant K=$K DEADBAND=$D QUIET=$Q PMAX=$P DHAND=$H >/dev/null
  dir=build/model/K${K}_D${D}_Q${Q}_P${P}_H${H}
  f=$out/${label}.params
  is=$(awk -v m=$m -v i=$icp 'BEGIN { printf "%.4e", m * i }')
  sed -e "s/^is_up .*/is_up $is/" -e "s/^is_dn .*/is_dn $is/" "$params" > $f
  grep -q "^is_up $is\$" $f && grep -q "^is_dn $is\$" $f || { echo "explore.sh: is_up/is_dn not set in $f" >&2; exit 1; }
  $dir/pllmodel $f sweep > $out/$label.sweep
  : > $out/$label.rails
  for n in 10 11 12 13 14 15 16; do
    bt=$(awk -v n=$n '$1 == "#" && $2 == "N" && $4 == n":" && $6 == "start" { print $9, $11 }' $out/$label.sweep | tr -d ',;')
    test -n "$bt" || { echo "explore.sh: no cold start for N = $n in $out/$label.sweep" >&2; exit 1; }
    for v0 in 0 $(awk '$1 == "vdd" { print $2 }' $f); do for aid in 1 0; do
      r=$($dir/pllmodel $f trace $n $bt $v0 1e-9 25e-6 $out/trace.txt $aid | awk '$1 == "lock_us" { print $3 }')
      echo "$n $v0 $aid ${r:-99}" >> $out/$label.rails
    done; done
  done
  $dir/logic $f > $out/$label.logic || true
  awk -v label="$label" -v K=$K -v P=$P -v D=$D -v Q=$Q -v H=$H -v m=$m -v sweep=$out/$label.sweep -v logic=$out/$label.logic '
    function put(k, v) { if (!(k in w) || v > w[k]) w[k] = v }
    BEGIN {
      while ((getline l < sweep) > 0) {
        split(l, a, " ")
        if (l ~ /^# N = .* start .* aid (on|off):/) { st = a[10]; on = (l ~ /aid on:/) }
        else if (a[1] == "lock_us" || a[1] == "lock_noaid_us") put((on ? "on" : "off") st, a[3])
        else if (l ~ /^# not locked: N = .* from /) put((on ? "on" : "off") st, 99)
      }
      while ((getline l < logic) > 0) {
        split(l, a, " ")
        if (a[2] == "case" && a[3] ~ /^aid_/) { n7++; if (a[4] == "ok:") ok7++ }
        if (a[1] == "bench_errors") be = a[3]
      }
    }
    { put(($3 ? "on" : "off") ($2 == 0 ? "0V" : "VDD"), $4) }
    END {
      if (n7 != 8 || be == "") { print "explore.sh: logic bench incomplete for " label > "/dev/stderr"; exit 1 }
      split("VLO VMID VHI 0V VDD", s, " ")
      worst = 0; line = ""
      for (i = 1; i <= 5; i++) { x = w["on" s[i]]; if (x == "") x = 99; line = line sprintf(" %5.2f", x); if (x > worst) worst = x }
      printf "%-16s %3d %4d %2d %2d %3d %4.1f |%s | %5.2f | %d/8 %3d\n", label, K, P, D, Q, H, m, line, worst, ok7, be
      line = ""; worst = 0
      for (i = 1; i <= 5; i++) { x = w["off" s[i]]; if (x == "") x = 99; line = line sprintf(" %5.2f", x); if (x > worst) worst = x }
      printf "%s|%5.2f\n", line, worst > "'$out'/noaid_" label
    }' $out/$label.rails
}

echo "# model/explore.sh on $params: Icp(VMID, trim 4) = $icp A; lock_us worst over N = 10..16 (model figures)"
printf '%-16s %3s %4s %2s %2s %3s %4s | %5s %5s %5s %5s %5s | %5s | %s\n' rule K PMAX DB Q DHND IS/I VLO VMID VHI 0V VDD worst "DR-7 bench_errors"
row quiet_hand      64 16 1 1 1  1.5     # hand-over on a quiet round (the first build's rule)
row quiet_is1.0     64 16 1 1 1  1.0     # candidate 2: IS
row quiet_is2.0     64 16 1 1 1  2.0
row quiet_is2.5     64 16 1 1 1  2.5
row quiet_q2        64 16 1 2 1  1.5     # two confirming quiet rounds (DR-7's first form)
row dhand3          64 16 1 1 3  1.5     # candidate 1: hand over after a packet of |d| <= DHAND
row dhand4          64 16 1 1 4  1.5
row dhand4_is2.0    64 16 1 1 4  2.0
row dhand15         64 16 1 1 15 1.5     # a packet that is not capped hands over
row dhand15_is2.0   64 16 1 1 15 2.0
row oneshot_is1.5   64 31 1 1 30 1.5     # the same with the cap at 31: one round from the rails too
row oneshot_is2.0   64 31 1 1 30 2.0
row oneshot_is2.5   64 31 1 1 30 2.5
row oneshot_k32     32 31 1 1 30 2.0     # a shorter round: fails DR-7's 3% case
printf '%-16s %3s %4s %2s %2s %3s %4s |' "aid off" - - - - - - && cat $out/noaid_quiet_hand
