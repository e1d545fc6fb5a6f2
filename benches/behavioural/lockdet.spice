.subckt lockdet ref fb hit max min early late hit_s max_s min_s vdd vss
* levels passed through; the window is not modelled
rhit hit hit_s 10k
rmax max max_s 10k
rmin min min_s 10k
rearly early vss 10k
rlate late vss 10k
.ends lockdet
