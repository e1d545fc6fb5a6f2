.subckt comp inp inn ibias out vdd vss
rbias vdd ibias 40k
bsw x vss v={vdd}*0.5*(1+tanh(300*(v(inp)-v(inn))))
tdly x vss y vss z0=1k td=120p
rterm y vss 1k
bout z vss v={vdd}*0.5*(1+tanh(40*(v(y)-{vdd}/2)))
rdrv z out 1k
cload out vss 20f
.ends comp
