* Made-up rppd card whose tnom is no number
.subckt rppd 1 2 bn
NR1 1 bn 2 dt res_rppd L=1u W=1u
.model res_rppd r3_cmc
+rsh=260
+tnom=warm
.ends rppd
