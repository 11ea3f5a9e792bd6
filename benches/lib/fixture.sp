* Filter under test, tones through 100 Ohm differential, mixer load, codes from sources
.include ../../cells/dansvf.spice
.include mixer.sp

vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvss vss 0 0
iref vdd ibias 100u

* TONE SOURCE
* One differential source, so that .noise refers the output to it.
vsrc tone 0 dc 0 ac 1 sin(0 0 300e6)
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* DEVICE AND LOAD
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 q0 q1 q2 q3 q4 q5
+ att_en det_en samp1 samp2 share cmp_clk cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
eout outd 0 outp outn 1
vvddmix vddmix 0 {vdd}

* CODES
* Code lines are driven by sources that the searches alter.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0

* DETECTOR HELD OFF
vatt att_en 0 0
vdet det_en 0 0
vsamp1 samp1 0 0
vsamp2 samp2 0 0
vshare share 0 0
vcmpclk cmp_clk 0 0
