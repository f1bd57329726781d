* our own case: the models alone, no hohga_dac5
.lib cornerMOShv.lib mos_tt
