* Filter under test, tones through 100 Ohm differential, mixer load, codes from sources
* Newton from a cold start never finds the macro's operating point. Spice3 gmin stepping and then
* source stepping find it in about 340 iterations, where dynamic gmin stepping takes about 790.
.options noopiter gminsteps=10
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
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ att_en det_en samp1 samp2 share cmp_clk cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
eout outd 0 outp outn 1
vvddmix vddmix 0 {vdd}

* CODES
* Code lines are driven by sources that the searches alter. The Q code arrives decoded, as
* the controller drives it: one-hot tap qt[qcode/4], steering qs0 and qs1 from its two low bits.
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
vqt0 qt0 0 {vdd}
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 0
vqt4 qt4 0 0
vqt5 qt5 0 0
vqt6 qt6 0 0
vqt7 qt7 0 0
vqt8 qt8 0 0
vqt9 qt9 0 0
vqt10 qt10 0 0
vqt11 qt11 0 0
vqt12 qt12 0 0
vqt13 qt13 0 0
vqt14 qt14 0 0
vqt15 qt15 0 0
vqs0 qs0 0 0
vqs1 qs1 0 0

* DETECTOR HELD OFF
vatt att_en 0 0
vdet det_en 0 0
vsamp1 samp1 0 0
vsamp2 samp2 0 0
vshare share 0 0
vcmpclk cmp_clk 0 0
