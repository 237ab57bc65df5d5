# ==============================================================================
# cells.tcl   cap_cmim array cells of the capacitance tests
# ==============================================================================

tagcells::cell cap_array  cap_6p           {device cap_cmim W 25.76 L 25.76 multiplier 6     rows 1 dummies 1}
tagcells::cell cap_array  cap_2x2p_cc      {device cap_cmim W 25.76 L 25.76 multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array  cap_4x2p_cc      {device cap_cmim W 10    L 20    multiplier {4 2} rows 2 dummies 1}
tagcells::cell cap_array  cap_2x2p_nowire  {device cap_cmim W 25.76 L 25.76 multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array  cap_2x2p_garbled {device cap_cmim W 25.76 L 25.76 multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array  cap_2x2p_flat    {device cap_cmim W 25.76 L 25.76 multiplier {2 2} rows 2 dummies 1}
tagcells::cell cap_array  cap_6p_nonet     {device cap_cmim W 25.76 L 25.76 multiplier 6     rows 1 dummies 1}
tagcells::cell cap_array  cap_6p_wx        {device cap_cmim W x     L 25.76 multiplier 6     rows 1 dummies 1}
tagcells::cell res_string res_5k_w2_f4     {device rppd W 2 L 9.38 fingers 4 multiplier 1 dummies 1}
