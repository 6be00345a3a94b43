* TEST INPUT (docs/ring_table.py): a ring deck that prints no kmin_lo or kmin_hi (typed, not a run)
.control
echo "meas_failures = $&bad"
echo "k_b$&b = $&kb"
echo kvco_b{$&b}_mhzv = $&kv
echo "table b$&b f035 $&f0 f040 $&f1 f075 $&f3 f080 $&f4 ivi035_ua $&i0u ivi080_ua $&i4u kl $&kl kh $&kh gvi_us $&gu p_mw $&pb"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&ov"
echo "ring_mw = $&pbest"
echo "lock_band = $&lb"
echo "vdd_push_pct = $&push"
echo "kvco_lock_mhz_v = $&kvl"
.endc
.end
