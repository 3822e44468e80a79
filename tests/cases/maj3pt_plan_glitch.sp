* ------------------------------------------------------------
* maj3pt_plan_glitch.sp  planned maj3pt selector, A upset at tt
* ------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supply
VDD vdd 0 1.2
VSS vss 0 0

* inputs: A falls at 1 ns with B = C = 1
VA a_source 0 PWL(0 1.2 1n 1.2 1.05n 0 3n 0 3.05n 1.2)
VB b_source 0 1.2
VC c_source 0 1.2
XDA a a_source vdd vss sg13g2_buf_1
XDB b b_source vdd vss sg13g2_buf_1
XDC c c_source vdd vss sg13g2_buf_1

* select, A xnor B
XSEL s a b vdd vss sg13g2_xnor2_1
XSELB s_bar s vdd vss sg13g2_inv_1

* pass A when s is high, C when low
XMNA a s sel vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA a s_bar sel vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNC c s_bar sel vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPC c s sel vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* restoring buffer
XBUF1 sel_bar sel vdd vss sg13g2_inv_1
XBUF2 x sel_bar vdd vss sg13g2_inv_1
CX x 0 5f

.control
set num_threads=1
tran 1p 5n
meas tran x_min min v(x) from=1n to=3n
meas tran x_fall when v(x)=0.6 fall=1
meas tran x_rise when v(x)=0.6 rise=1
let x_low_ps = (x_rise - x_fall) * 1e12
print x_min x_low_ps
.endc
.end
