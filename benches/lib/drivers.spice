* 1 kOhm driver estimates from the logic levels (NAME_l) to the channel's control inputs
rdrv_cal cal_l cal 1k
rdrv_c4 c4_l c4 1k
rdrv_c3 c3_l c3 1k
rdrv_c2 c2_l c2 1k
rdrv_c1 c1_l c1 1k
rdrv_c0 c0_l c0 1k
