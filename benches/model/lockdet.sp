model characterisation: lock detector window edges, from either state of the window flops
.include header.spice
.include cells.spice
.option method=trap
* straight to source stepping, which the operating point needs anyway
.option gminsteps=0

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* ck_ref and ck_fb from kit inv_2 behind 50 ohm; ck_fb moves against ck_ref by a new offset
* each cycle, scanning early on copy a and late on copy b, first inwards from a set flag and
* then outwards from a clear one
vref ref_src 0 pulse({vdd} 0 0.5n 40p 40p {high} {period})
rref_a ref_src refa_r 50
xrefadrv ref_a refa_r vaux 0 sg13g2_inv_2
rref_b ref_src refb_r 50
xrefbdrv ref_b refb_r vaux 0 sg13g2_inv_2
{fb_sources}
rfba fba_src fba_r 50
xfbadrv fb_a fba_r vaux 0 sg13g2_inv_2
rfbb fbb_src fbb_r 50
xfbbdrv fb_b fbb_r vaux 0 sg13g2_inv_2

*> xdut_a lockdet ref=ref_a fb=fb_a hit=0 max=0 min=0 ?miss=0 ?clk_logic=0 early=early_a late=late_a hit_s=hs_a max_s=ms_a min_s=ns_a ?miss_s=xs_a vdd=vdd vss=0
*> xdut_b lockdet ref=ref_b fb=fb_b hit=0 max=0 min=0 ?miss=0 ?clk_logic=0 early=early_b late=late_b hit_s=hs_b max_s=ms_b min_s=ns_b ?miss_s=xs_b vdd=vdd vss=0

* loads on the window outputs, about a logic flop's d input each
xlea lea early_a vaux 0 sg13g2_inv_1
xlla lla late_a vaux 0 sg13g2_inv_1
xleb leb early_b vaux 0 sg13g2_inv_1
xllb llb late_b vaux 0 sg13g2_inv_1

.control
tran 2p {stop} 0 10p
set wr_singlescale
set wr_vecnames
let ref_a_v = v(ref_a)
let ref_b_v = v(ref_b)
let fb_a_v = v(fb_a)
let fb_b_v = v(fb_b)
* the retimed flags, as the logic reads them; the window flops themselves are reset in every cycle
let early_a_v = v(early_a)
let late_a_v = v(late_a)
let early_b_v = v(early_b)
let late_b_v = v(late_b)
let vdd_v = v(vdd)
wrdata lockdet.dat ref_a_v ref_b_v fb_a_v fb_b_v early_a_v late_a_v early_b_v late_b_v vdd_v
.endc
.end
