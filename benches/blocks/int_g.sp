svf_int transconductance per side at 300 MHz
vdd vdd 0 {vdd}
emid midb 0 vdd 0 0.5

* BIAS
* A copy of svf_bias's replica and mirrors, so that the row holds the drawn cell alone
iref vdd vcm 100u
xrep vcm vcm 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
evmid vmid 0 vdd 0 {2/3}
xcopy pmir vcm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xpn vcn pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnc vcn vcn xr 0 sg13_lv_nmos w=0.5u l=0.13u
xna xr vcm 0 0 sg13_lv_nmos w=2.4u l=0.13u
xpo nbias pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u
xns vcp nbias 0 0 sg13_lv_nmos w=2u l=0.5u
xpc vcp vcp vdd vdd sg13_lv_pmos w=1.3u l=0.26u

* OUTPUTS HELD AT MID-SUPPLY
* The sense ties cm to cms as in the core, so the CMFB holds the pair's bias.
vgp gp midb dc 0 ac 0.5
vgn gn midb dc 0 ac -0.5
xdut gp gn hp hn cm cm vcm vmid vcn vcp vdd 0 svf_int
vhp hp midb 0
vhn hn midb 0

.control
op
ac lin 1 300e6 300e6
let gp = real(i(vhp))
let gn = -real(i(vhn))
if gp <= 0 | gn <= 0
  echo "Error: a side of svf_int has no forward transconductance"
  quit 1
end
let g_p_ms = 1e3*gp
let g_n_ms = 1e3*gn
let g_ms = g_p_ms + g_n_ms
let g_side_min_ms = g_p_ms
if g_n_ms < g_p_ms
  let g_side_min_ms = g_n_ms
end
let side_mismatch_pct = 200*(g_p_ms - g_n_ms)/(g_p_ms + g_n_ms)
print g_p_ms g_n_ms g_ms g_side_min_ms side_mismatch_pct
.endc
.end
