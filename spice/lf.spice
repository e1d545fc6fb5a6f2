.subckt lf vctrl vss

* 35.4 um square, 1.88 pF: with the loads on vctrl (pump, three comparators, wire) the total is
* near the 2.1 pF that sets the correction per cycle
xc1 vctrl vss cap_cmim w=35.4u l=35.4u

.ends lf
