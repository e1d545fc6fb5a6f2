.subckt pwdac duty0 duty1 duty2 vpw vdd vss
bvpw vpw vss v={vdd}*(0.06 + 0.22/7*((v(duty0)>{vdd/2}) + 2*(v(duty1)>{vdd/2}) + 4*(v(duty2)>{vdd/2})))
.ends pwdac
