.subckt lf vctrl vss

* 34.8 um square, 1.82 pF: with the loads on vctrl (pump, three comparators, wire) the total is
* near the 2.1 pF that sets the correction per cycle
xc1 vctrl vss cap_cmim w=34.8u l=34.8u

.ends lf
