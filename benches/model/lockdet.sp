model characterisation: lock detector window edges, from either state of the window flops
.include header.spice
.include cells.spice
.option method=trap
* straight to source stepping, which the operating point needs anyway
.option gminsteps=0

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* ck_ref and ck_fb from kit inv_2 behind 50 ohm; ck_fb moves against ck_ref by a new offset
* each cycle, scanning the early edge and then the late one, each first inwards from a set flag
* and then outwards from a clear one
vref ref_src 0 pulse({vdd} 0 0.5n 40p 40p {high} {period})
rref_a ref_src refa_r 50
xrefadrv ref_a refa_r vaux 0 sg13g2_inv_2
{fb_sources}
rfba fba_src fba_r 50
xfbadrv fb_a fba_r vaux 0 sg13g2_inv_2

*> xdut_a lockdet ref=ref_a fb=fb_a hit=0 max=0 min=0 miss=0 clk_logic=0 early=early_a late=late_a hit_s=hs_a max_s=ms_a min_s=ns_a miss_s=xs_a vdd=vdd vss=0

* loads on the window outputs, about a logic flop's d input each
xlea lea early_a vaux 0 sg13g2_inv_1
xlla lla late_a vaux 0 sg13g2_inv_1

.control
tran 2p {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
let ref_a_v = v(ref_a)
let fb_a_v = v(fb_a)
* the retimed flags, as the logic reads them; the window flops themselves are reset in every cycle
let early_a_v = v(early_a)
let late_a_v = v(late_a)
let vdd_v = v(vdd)
wrdata lockdet.dat ref_a_v fb_a_v early_a_v late_a_v vdd_v
.endc
.end
