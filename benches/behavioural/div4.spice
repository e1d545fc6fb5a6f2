.subckt div4 ck rst clk_logic vdd vss
* logic clock not modelled
rout clk_logic vss 10k
.ends div4
