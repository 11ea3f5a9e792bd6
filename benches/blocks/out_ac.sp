svf_out gain and bandwidth with the mixer fixture
.include ../lib/mixer.sp
vsup vdd 0 {vdd}
inb vdd nbias 50u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u
vcm cm 0 0.6                 ; node A common mode near tt
vip inp cm dc 0 ac 0.5 sin(0 0.125 300e6)
vin inn cm dc 0 ac -0.5 sin(0 -0.125 300e6)
vsout vdd vddo 0
xout inp inn outp outn nbias vddo 0 svf_out
xmix outp outn vdd 0 mixer
cdp outp 0 0.1p
cdn outn 0 0.1p

.control
op
let vcm_out = (v(outp) + v(outn))/2
let vs_p = v(xout.sp)
let vg_p = v(xout.gp)
let i_out_ma = i(vsout)*1e3
setplot const
let vcm_out = op1.vcm_out
let vs_p = op1.vs_p
let i_out_ma = op1.i_out_ma
ac dec 20 1e6 20e9
let vd = v(outp) - v(outn)
let g = abs(vd)
let gain_db = db(vd)
meas ac gain find g at=300e6
let g3 = gain*0.7071
meas ac bw_hz when g=g3 fall=last
let zi = (v(inp)-v(cm)) / i(vip)
let cin = imag(-1/zi)/(2*pi*frequency)
meas ac cin_ff find cin at=300e6
let bw_ghz = bw_hz/1e9
echo "RESULTS"
print gain bw_ghz cin_ff*1e15
print const.vcm_out const.vs_p const.i_out_ma
.endc
.end
