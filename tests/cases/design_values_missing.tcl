# our own test input: the core's values without cf2_w
set hohga_core(cb1_w) 8.11e-6
set hohga_core(cb1_l) 8.11e-6
set hohga_core(cb2_w) 40.77e-6
set hohga_core(cb2_l) 40.77e-6
set hohga_core(cf1_w) 33.26e-6
set hohga_core(cf1_l) 33.26e-6
set hohga_core(cf2_l) 33.27e-6
set hohga_core(rf1_count) 13
set hohga_core(rf1_w) 0.50e-6
set hohga_core(rf1_l) 26.67e-6
set hohga_core(rf2_count) 37
set hohga_core(rf2_w) 0.50e-6
set hohga_core(rf2_l) 27.97e-6
set hohga_core(rs_count) 2
set hohga_core(rs_w) 0.50e-6
set hohga_core(rs_l) 13.52e-6
set hohga_core(me1_w) 84.00e-6
set hohga_core(me1_ng) 21
set hohga_core(mfeed_w) 104.00e-6
set hohga_core(mfeed_ng) 26
set hohga_core(mish_w) 6.53e-6

# what the nodal solve predicts for these values at tt, without the strap estimates
set hohga_core(predicted_l_500m) 4.4702e-09
set hohga_core(predicted_r_500m) 13.567
