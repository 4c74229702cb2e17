set_driving_cell BUFx2_ASAP7_75t_R
set_load 2.0
