#!/bin/sh
# The lock aid's parameters against lock time: each variant of pll_ctrl (K, DEADBAND, QUIET by -G overrides, built
# by `make model-variant`) runs `pllmodel PARAMS sweep`; the table gives, over N = 10..16 and the three tap starts,
# the worst lock_us with the aid, the worst without it, starts not locked within 20 us, the worst cold start and
# the largest number of packets in a start. Figures are the model's on the parameter file given.
# usage: model/explore.sh PARAMS
set -e
params=${1:?usage: model/explore.sh PARAMS}
printf '%-4s %-9s %-6s %-12s %-12s %-11s %-14s %s\n' K DEADBAND QUIET worst_aid_us worst_noaid_us not_locked worst_cold_us max_packets
for K in 32 64; do for D in 0 1 2; do for Q in 1 2; do
  make -s model-variant K=$K DEADBAND=$D QUIET=$Q >/dev/null
  build/model/K${K}_D${D}_Q${Q}/pllmodel "$params" sweep > build/model/K${K}_D${D}_Q${Q}/sweep.txt
  awk -v K=$K -v D=$D -v Q=$Q '
    $1 == "lock_us"       { if ($3 > a) a = $3 }
    $1 == "lock_noaid_us" { if ($3 > n) n = $3 }
    $1 == "coldstart_us"  { if ($3 > c) c = $3 }
    /^# not locked/       { bad++ }
    /aid on: packets/     { p = $(NF-4) + $(NF-1); if (p > pm) pm = p }
    END { printf "%-4s %-9s %-6s %-12.3f %-14.3f %-11d %-14.3f %d\n", K, D, Q, a, n, bad, c, pm }
  ' build/model/K${K}_D${D}_Q${Q}/sweep.txt
done; done; done
