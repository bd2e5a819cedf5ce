# Ring gain in Hz/V at band 35 around v_mid, for the reference spur bench.
# slow and fast: benches/ring.sp at that corner (schematic), band 35, vc = v_mid -/+ 0.1 V.
# slow: 2.28093 GHz at 1.04 V and 2.31958 GHz at 1.24 V
# fast: 3.36501 GHz at 1.16 V and 3.44531 GHz at 1.36 V
# tt: the loop's typical value (the same run gave 2.75851 GHz at 1.10 V and 2.81472 GHz at 1.30 V)
tt = 280e6
slow = 193.2e6
fast = 401.5e6
