* Macro for the start-up benches: mixer load, 100 Ohm differential source at vdd/2 with no
* tone, detector held off. The deck supplies vdd, ibias and vddmix. Code pins that are high
* follow vdd through the controller's output resistance.
.include ../../cells/dansvf.spice
.include mixer.sp

vvss vss 0 0
ehigh high 0 vdd 0 1

* SOURCE
esrccm srccm 0 vdd 0 0.5
rsrcp srccm inp 50
rsrcn srccm inn 50

* DEVICE AND LOAD
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ vss vss vss vss vss vss cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer

* CODES
* 300 MHz, Q 10 at tt: bank 4, vtap 26, Q code 34 (tap 8 with qs1)
rb0 b0 vss 200
rb1 b1 vss 200
rb2 b2 high 200
rb3 b3 vss 200
rb4 b4 vss 200
rt0 t0 vss 200
rt1 t1 high 200
rt2 t2 vss 200
rt3 t3 high 200
rt4 t4 high 200
rq0 qt0 vss 200
rq1 qt1 vss 200
rq2 qt2 vss 200
rq3 qt3 vss 200
rq4 qt4 vss 200
rq5 qt5 vss 200
rq6 qt6 vss 200
rq7 qt7 vss 200
rq8 qt8 high 200
rq9 qt9 vss 200
rq10 qt10 vss 200
rq11 qt11 vss 200
rq12 qt12 vss 200
rq13 qt13 vss 200
rq14 qt14 vss 200
rq15 qt15 vss 200
rs0 qs0 vss 200
rs1 qs1 high 200
