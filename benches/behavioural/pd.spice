.subckt pd ref fb en max min up upb dn dnb vdd vss
.func sg(x) {0.5*(1+tanh(40*(x-vdd/2)))}
rrd ref refd 1k
crd refd vss 20f
brp rp vss v={vdd}*sg(v(ref))*(1-sg(v(refd)))
bfn rn vss v={vdd}*(1-sg(v(ref)))*sg(v(refd))
rfd fb fbd 1k
cfd fbd vss 20f
bfp fp vss v={vdd}*sg(v(fb))*(1-sg(v(fbd)))
* enable retimed on the falling edge of ref
barm vss arm i=10m*(sg(v(rn))*sg(v(en))*({vdd}-v(arm)) - (1-sg(v(en)))*v(arm)) + 0.3m*({vdd}*sg(v(arm))-v(arm))
carm arm vss 20f
* detector latches, reset 50 ps after both are set; reset wins over set
bqu vss qu i=10m*(sg(v(fp))*sg(v(arm))*(1-sg(v(clr)))*({vdd}-v(qu)) - max(sg(v(clr)), 1-sg(v(arm)))*v(qu)) + 0.3m*({vdd}*sg(v(qu))-v(qu))
cqu qu vss 20f
bqd vss qd i=10m*(sg(v(rp))*sg(v(arm))*(1-sg(v(clr)))*({vdd}-v(qd)) - max(sg(v(clr)), 1-sg(v(arm)))*v(qd)) + 0.3m*({vdd}*sg(v(qd))-v(qd))
cqd qd vss 20f
bclr clr0 vss v={vdd}*sg(v(qu))*sg(v(qd))
rclr clr0 clr 2k
cclr clr vss 25f
bup x1 vss v={vdd}*sg(v(qu))*(1-sg(v(max)))
rup x1 up 1k
cup up vss 10f
bupb x2 vss v={vdd}*(1-sg(v(up)))
rupb x2 upb 1k
cupb upb vss 10f
bdn x3 vss v={vdd}*sg(v(qd))*(1-sg(v(min)))
rdn x3 dn 1k
cdn dn vss 10f
bdnb x4 vss v={vdd}*(1-sg(v(dn)))
rdnb x4 dnb 1k
cdnb dnb vss 10f
.ends pd
