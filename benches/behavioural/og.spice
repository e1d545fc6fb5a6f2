.subckt og rise fall rst out vdd vss
.func sg(x) {0.5*(1+tanh(40*(x-vdd/2)))}
* edge pulses, about 15 ps wide
rrd rise rised 1k
crd rised vss 20f
brp rp vss v={vdd}*sg(v(rise))*(1-sg(v(rised)))
rfd fall falld 1k
cfd falld vss 20f
bfp fp vss v={vdd}*sg(v(fall))*(1-sg(v(falld)))
* rise and fall latches; the fall latch sets only after a rise and then clears both
bqr vss qr i=10m*(sg(v(rp))*(1-sg(v(clr)))*({vdd}-v(qr)) - max(sg(v(clr)), sg(v(rst)))*v(qr)) + 0.3m*({vdd}*sg(v(qr))-v(qr))
cqr qr vss 20f
bqf vss qf i=10m*(sg(v(fp))*sg(v(qr))*(1-sg(v(clr)))*({vdd}-v(qf)) - max(sg(v(clr)), sg(v(rst)))*v(qf)) + 0.3m*({vdd}*sg(v(qf))-v(qf))
cqf qf vss 20f
bclr clr0 vss v={vdd}*sg(v(qf))
rclr clr0 clr 1k
cclr clr vss 20f
bout x vss v={vdd}*sg(v(qr))
rout x out 1k
cout out vss 20f
.ends og
