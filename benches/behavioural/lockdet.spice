.subckt lockdet ref fb hit max min miss clk_logic early late hit_s max_s min_s miss_s vdd vss
* levels passed through; the window is not modelled
rhit hit hit_s 10k
rmax max max_s 10k
rmin min min_s 10k
rmiss miss miss_s 10k
rearly early vss 10k
rlate late vss 10k
.ends lockdet
