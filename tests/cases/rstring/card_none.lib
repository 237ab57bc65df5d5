* Made-up model file without a res_rppd card
.subckt rppd 1 2 bn
R1 1 2 260
.ends rppd
