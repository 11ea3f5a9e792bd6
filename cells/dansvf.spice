* dansvf top level: the filter core, its tuning macro and the detector chain
.subckt dansvf inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ att_en det_en samp1 samp2 share cmp_clk cmp_out vdd vss

* BIAS
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd vss svf_bias

* FILTER CORE
* node A (ap, an) is the bandpass node, node B (bp, bn) the lowpass node
xgin inp inn ap an vcm vcn vcp vdd vss svf_gin
xint1 ap an bp bn cmb cmb vcm vmid vcn vcp vdd vss svf_int
xint2 bp bn an ap cma cma vcm vmid vcn vcp vdd vss svf_int
xqpad ap an ap an qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15
+ qs0 qs1 vpg vcn vcp vdd vss svf_qpad

* TUNING
xbanka ap an b0 b1 b2 b3 b4 vdd vss svf_bank
xbankb bp bn b0 b1 b2 b3 b4 vdd vss svf_bank
xvara ap an vtune vss svf_var
xvarb bp bn vtune vss svf_var
xvdac t0 t1 t2 t3 t4 vtune vdd vss svf_vdac

* OUTPUT
xout ap an outp outn nbias vdd vss svf_out

* DETECTOR
xatt outp outn attp attn att_en vdd vss det_att
xsq attp attn vdet vdet nbias det_en vdd vss det_sq
xstore vdet samp1 samp2 share vstore vdd vss det_store
xcmp vdet vstore cmp_clk cmp_out nbias det_en vdd vss det_cmp

* ESTIMATED WIRE LOADS
* One line for each block not drawn yet. Core nets run about 150 um at 0.1 fF/um.
cwgin inp inn 5f        ; input pins of svf_gin
cwqpad ap an 5f         ; svf_qpad across node A
cwvar vtune vss 20f     ; vtune to both svf_var wells
cwvdac vtune vss 10f    ; svf_vdac output
cwout outp outn 10f     ; svf_out output
cwatt attp attn 5f      ; det_att output
cwsq vdet vss 10f       ; det_sq output
cwstore vstore vss 5f   ; det_store output
cwcmp cmp_out vss 5f    ; det_cmp output
cwbias vcm vss 20f      ; vcm line from svf_bias
cwmid vmid vss 20f      ; vmid line from svf_bias
cwcn vcn vss 20f        ; vcn line from svf_bias
cwcp vcp vss 20f        ; vcp line from svf_bias
.ends dansvf
