.subckt lf vctrl vss
c1 vctrl vss 2.1p
.ends lf
