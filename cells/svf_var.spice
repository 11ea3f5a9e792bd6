.subckt svf_var p n vtune vss

* VARACTOR
* Two 8-finger devices at the longest L, where the C-V ratio is best.
xv1 p vtune n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=8
xv2 p vtune n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=8

.ends svf_var
