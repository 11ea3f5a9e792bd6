.subckt svf_var p n vtune vss

* VARACTOR
* Two 10-finger devices at the longest L because the ratio is best there (1.7:1 at tt over 0 to vdd).
xv1 p vtune n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xv2 p vtune n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

.ends svf_var
