.subckt ckbuf in out vdd vss
bsw x vss v={vdd}*0.5*(1+tanh(40*(v(in)-{vdd}/2)))
rdrv x out 1k
cload out vss 25f
.ends ckbuf
