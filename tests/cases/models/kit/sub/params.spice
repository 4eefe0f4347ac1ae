* params
.param p_w = 0.42
+ p_l = 0.15
