.subckt hitdet cmp rise ck_int code_chg hit miss vdd vss
.func sg(x) {0.5*(1+tanh(40*(x-vdd/2)))}
* hit set by the comparator, cleared by code_chg
bq vss hit i=10m*(sg(v(cmp))*({vdd}-v(hit)) - sg(v(code_chg))*v(hit)) + 0.3m*({vdd}*sg(v(hit))-v(hit))
cq hit vss 20f
* miss is not modelled
rmiss miss vss 10k
.ends hitdet
