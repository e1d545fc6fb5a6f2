.subckt lf vctrl vss

* 37.4 um square, 2.1 pF at 1.5 fF/um2
xc1 vctrl vss cap_cmim w=37.4u l=37.4u

.ends lf
