.subckt svf_vdac t0 t1 t2 t3 t4 vtune vdd vss

* BIT INVERTERS
xin0 tb0 t0 vss vss sg13_lv_nmos w=1u l=0.13u
xip0 tb0 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin1 tb1 t1 vss vss sg13_lv_nmos w=1u l=0.13u
xip1 tb1 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin2 tb2 t2 vss vss sg13_lv_nmos w=1u l=0.13u
xip2 tb2 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin3 tb3 t3 vss vss sg13_lv_nmos w=1u l=0.13u
xip3 tb3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin4 tb4 t4 vss vss sg13_lv_nmos w=1u l=0.13u
xip4 tb4 t4 vdd vdd sg13_lv_pmos w=2u l=0.13u

* TAP STRING
* Segment lengths give equal varactor C steps on the tt C-V (0.26 to 1.02 kOhm, 12 kOhm in all).
* Tap 0 sits at vdd (least C), tap 31 at vss (most C).
xr0 vdd s1 vss rppd w=2u l=3.16u
xr1 s1 s2 vss rppd w=2u l=2.88u
xr2 s2 s3 vss rppd w=2u l=2.63u
xr3 s3 s4 vss rppd w=2u l=2.42u
xr4 s4 s5 vss rppd w=2u l=2.24u
xr5 s5 s6 vss rppd w=2u l=2.1u
xr6 s6 s7 vss rppd w=2u l=1.98u
xr7 s7 s8 vss rppd w=2u l=1.88u
xr8 s8 s9 vss rppd w=2u l=1.81u
xr9 s9 s10 vss rppd w=2u l=1.76u
xr10 s10 s11 vss rppd w=2u l=1.72u
xr11 s11 s12 vss rppd w=2u l=1.71u
xr12 s12 s13 vss rppd w=2u l=1.71u
xr13 s13 s14 vss rppd w=2u l=1.73u
xr14 s14 s15 vss rppd w=2u l=1.76u
xr15 s15 s16 vss rppd w=2u l=1.81u
xr16 s16 s17 vss rppd w=2u l=1.88u
xr17 s17 s18 vss rppd w=2u l=1.97u
xr18 s18 s19 vss rppd w=2u l=2.08u
xr19 s19 s20 vss rppd w=2u l=2.2u
xr20 s20 s21 vss rppd w=2u l=2.35u
xr21 s21 s22 vss rppd w=2u l=2.52u
xr22 s22 s23 vss rppd w=2u l=2.71u
xr23 s23 s24 vss rppd w=2u l=2.94u
xr24 s24 s25 vss rppd w=2u l=3.21u
xr25 s25 s26 vss rppd w=2u l=3.55u
xr26 s26 s27 vss rppd w=2u l=3.97u
xr27 s27 s28 vss rppd w=2u l=4.53u
xr28 s28 s29 vss rppd w=2u l=5.26u
xr29 s29 s30 vss rppd w=2u l=6.25u
xr30 s30 vss vss rppd w=2u l=7.64u

* TREE LEVEL 1
xn1_0a vdd tb0 m1_0 vss sg13_lv_nmos w=2u l=0.13u
xp1_0a vdd t0 m1_0 vdd sg13_lv_pmos w=4u l=0.13u
xn1_0b s1 t0 m1_0 vss sg13_lv_nmos w=2u l=0.13u
xp1_0b s1 tb0 m1_0 vdd sg13_lv_pmos w=4u l=0.13u
xn1_1a s2 tb0 m1_1 vss sg13_lv_nmos w=2u l=0.13u
xp1_1a s2 t0 m1_1 vdd sg13_lv_pmos w=4u l=0.13u
xn1_1b s3 t0 m1_1 vss sg13_lv_nmos w=2u l=0.13u
xp1_1b s3 tb0 m1_1 vdd sg13_lv_pmos w=4u l=0.13u
xn1_2a s4 tb0 m1_2 vss sg13_lv_nmos w=2u l=0.13u
xp1_2a s4 t0 m1_2 vdd sg13_lv_pmos w=4u l=0.13u
xn1_2b s5 t0 m1_2 vss sg13_lv_nmos w=2u l=0.13u
xp1_2b s5 tb0 m1_2 vdd sg13_lv_pmos w=4u l=0.13u
xn1_3a s6 tb0 m1_3 vss sg13_lv_nmos w=2u l=0.13u
xp1_3a s6 t0 m1_3 vdd sg13_lv_pmos w=4u l=0.13u
xn1_3b s7 t0 m1_3 vss sg13_lv_nmos w=2u l=0.13u
xp1_3b s7 tb0 m1_3 vdd sg13_lv_pmos w=4u l=0.13u
xn1_4a s8 tb0 m1_4 vss sg13_lv_nmos w=2u l=0.13u
xp1_4a s8 t0 m1_4 vdd sg13_lv_pmos w=4u l=0.13u
xn1_4b s9 t0 m1_4 vss sg13_lv_nmos w=2u l=0.13u
xp1_4b s9 tb0 m1_4 vdd sg13_lv_pmos w=4u l=0.13u
xn1_5a s10 tb0 m1_5 vss sg13_lv_nmos w=2u l=0.13u
xp1_5a s10 t0 m1_5 vdd sg13_lv_pmos w=4u l=0.13u
xn1_5b s11 t0 m1_5 vss sg13_lv_nmos w=2u l=0.13u
xp1_5b s11 tb0 m1_5 vdd sg13_lv_pmos w=4u l=0.13u
xn1_6a s12 tb0 m1_6 vss sg13_lv_nmos w=2u l=0.13u
xp1_6a s12 t0 m1_6 vdd sg13_lv_pmos w=4u l=0.13u
xn1_6b s13 t0 m1_6 vss sg13_lv_nmos w=2u l=0.13u
xp1_6b s13 tb0 m1_6 vdd sg13_lv_pmos w=4u l=0.13u
xn1_7a s14 tb0 m1_7 vss sg13_lv_nmos w=2u l=0.13u
xp1_7a s14 t0 m1_7 vdd sg13_lv_pmos w=4u l=0.13u
xn1_7b s15 t0 m1_7 vss sg13_lv_nmos w=2u l=0.13u
xp1_7b s15 tb0 m1_7 vdd sg13_lv_pmos w=4u l=0.13u
xn1_8a s16 tb0 m1_8 vss sg13_lv_nmos w=2u l=0.13u
xp1_8a s16 t0 m1_8 vdd sg13_lv_pmos w=4u l=0.13u
xn1_8b s17 t0 m1_8 vss sg13_lv_nmos w=2u l=0.13u
xp1_8b s17 tb0 m1_8 vdd sg13_lv_pmos w=4u l=0.13u
xn1_9a s18 tb0 m1_9 vss sg13_lv_nmos w=2u l=0.13u
xp1_9a s18 t0 m1_9 vdd sg13_lv_pmos w=4u l=0.13u
xn1_9b s19 t0 m1_9 vss sg13_lv_nmos w=2u l=0.13u
xp1_9b s19 tb0 m1_9 vdd sg13_lv_pmos w=4u l=0.13u
xn1_10a s20 tb0 m1_10 vss sg13_lv_nmos w=2u l=0.13u
xp1_10a s20 t0 m1_10 vdd sg13_lv_pmos w=4u l=0.13u
xn1_10b s21 t0 m1_10 vss sg13_lv_nmos w=2u l=0.13u
xp1_10b s21 tb0 m1_10 vdd sg13_lv_pmos w=4u l=0.13u
xn1_11a s22 tb0 m1_11 vss sg13_lv_nmos w=2u l=0.13u
xp1_11a s22 t0 m1_11 vdd sg13_lv_pmos w=4u l=0.13u
xn1_11b s23 t0 m1_11 vss sg13_lv_nmos w=2u l=0.13u
xp1_11b s23 tb0 m1_11 vdd sg13_lv_pmos w=4u l=0.13u
xn1_12a s24 tb0 m1_12 vss sg13_lv_nmos w=2u l=0.13u
xp1_12a s24 t0 m1_12 vdd sg13_lv_pmos w=4u l=0.13u
xn1_12b s25 t0 m1_12 vss sg13_lv_nmos w=2u l=0.13u
xp1_12b s25 tb0 m1_12 vdd sg13_lv_pmos w=4u l=0.13u
xn1_13a s26 tb0 m1_13 vss sg13_lv_nmos w=2u l=0.13u
xp1_13a s26 t0 m1_13 vdd sg13_lv_pmos w=4u l=0.13u
xn1_13b s27 t0 m1_13 vss sg13_lv_nmos w=2u l=0.13u
xp1_13b s27 tb0 m1_13 vdd sg13_lv_pmos w=4u l=0.13u
xn1_14a s28 tb0 m1_14 vss sg13_lv_nmos w=2u l=0.13u
xp1_14a s28 t0 m1_14 vdd sg13_lv_pmos w=4u l=0.13u
xn1_14b s29 t0 m1_14 vss sg13_lv_nmos w=2u l=0.13u
xp1_14b s29 tb0 m1_14 vdd sg13_lv_pmos w=4u l=0.13u
xn1_15a s30 tb0 m1_15 vss sg13_lv_nmos w=2u l=0.13u
xp1_15a s30 t0 m1_15 vdd sg13_lv_pmos w=4u l=0.13u
xn1_15b vss t0 m1_15 vss sg13_lv_nmos w=2u l=0.13u
xp1_15b vss tb0 m1_15 vdd sg13_lv_pmos w=4u l=0.13u

* TREE LEVEL 2
xn2_0a m1_0 tb1 m2_0 vss sg13_lv_nmos w=2u l=0.13u
xp2_0a m1_0 t1 m2_0 vdd sg13_lv_pmos w=4u l=0.13u
xn2_0b m1_1 t1 m2_0 vss sg13_lv_nmos w=2u l=0.13u
xp2_0b m1_1 tb1 m2_0 vdd sg13_lv_pmos w=4u l=0.13u
xn2_1a m1_2 tb1 m2_1 vss sg13_lv_nmos w=2u l=0.13u
xp2_1a m1_2 t1 m2_1 vdd sg13_lv_pmos w=4u l=0.13u
xn2_1b m1_3 t1 m2_1 vss sg13_lv_nmos w=2u l=0.13u
xp2_1b m1_3 tb1 m2_1 vdd sg13_lv_pmos w=4u l=0.13u
xn2_2a m1_4 tb1 m2_2 vss sg13_lv_nmos w=2u l=0.13u
xp2_2a m1_4 t1 m2_2 vdd sg13_lv_pmos w=4u l=0.13u
xn2_2b m1_5 t1 m2_2 vss sg13_lv_nmos w=2u l=0.13u
xp2_2b m1_5 tb1 m2_2 vdd sg13_lv_pmos w=4u l=0.13u
xn2_3a m1_6 tb1 m2_3 vss sg13_lv_nmos w=2u l=0.13u
xp2_3a m1_6 t1 m2_3 vdd sg13_lv_pmos w=4u l=0.13u
xn2_3b m1_7 t1 m2_3 vss sg13_lv_nmos w=2u l=0.13u
xp2_3b m1_7 tb1 m2_3 vdd sg13_lv_pmos w=4u l=0.13u
xn2_4a m1_8 tb1 m2_4 vss sg13_lv_nmos w=2u l=0.13u
xp2_4a m1_8 t1 m2_4 vdd sg13_lv_pmos w=4u l=0.13u
xn2_4b m1_9 t1 m2_4 vss sg13_lv_nmos w=2u l=0.13u
xp2_4b m1_9 tb1 m2_4 vdd sg13_lv_pmos w=4u l=0.13u
xn2_5a m1_10 tb1 m2_5 vss sg13_lv_nmos w=2u l=0.13u
xp2_5a m1_10 t1 m2_5 vdd sg13_lv_pmos w=4u l=0.13u
xn2_5b m1_11 t1 m2_5 vss sg13_lv_nmos w=2u l=0.13u
xp2_5b m1_11 tb1 m2_5 vdd sg13_lv_pmos w=4u l=0.13u
xn2_6a m1_12 tb1 m2_6 vss sg13_lv_nmos w=2u l=0.13u
xp2_6a m1_12 t1 m2_6 vdd sg13_lv_pmos w=4u l=0.13u
xn2_6b m1_13 t1 m2_6 vss sg13_lv_nmos w=2u l=0.13u
xp2_6b m1_13 tb1 m2_6 vdd sg13_lv_pmos w=4u l=0.13u
xn2_7a m1_14 tb1 m2_7 vss sg13_lv_nmos w=2u l=0.13u
xp2_7a m1_14 t1 m2_7 vdd sg13_lv_pmos w=4u l=0.13u
xn2_7b m1_15 t1 m2_7 vss sg13_lv_nmos w=2u l=0.13u
xp2_7b m1_15 tb1 m2_7 vdd sg13_lv_pmos w=4u l=0.13u

* TREE LEVEL 3
xn3_0a m2_0 tb2 m3_0 vss sg13_lv_nmos w=2u l=0.13u
xp3_0a m2_0 t2 m3_0 vdd sg13_lv_pmos w=4u l=0.13u
xn3_0b m2_1 t2 m3_0 vss sg13_lv_nmos w=2u l=0.13u
xp3_0b m2_1 tb2 m3_0 vdd sg13_lv_pmos w=4u l=0.13u
xn3_1a m2_2 tb2 m3_1 vss sg13_lv_nmos w=2u l=0.13u
xp3_1a m2_2 t2 m3_1 vdd sg13_lv_pmos w=4u l=0.13u
xn3_1b m2_3 t2 m3_1 vss sg13_lv_nmos w=2u l=0.13u
xp3_1b m2_3 tb2 m3_1 vdd sg13_lv_pmos w=4u l=0.13u
xn3_2a m2_4 tb2 m3_2 vss sg13_lv_nmos w=2u l=0.13u
xp3_2a m2_4 t2 m3_2 vdd sg13_lv_pmos w=4u l=0.13u
xn3_2b m2_5 t2 m3_2 vss sg13_lv_nmos w=2u l=0.13u
xp3_2b m2_5 tb2 m3_2 vdd sg13_lv_pmos w=4u l=0.13u
xn3_3a m2_6 tb2 m3_3 vss sg13_lv_nmos w=2u l=0.13u
xp3_3a m2_6 t2 m3_3 vdd sg13_lv_pmos w=4u l=0.13u
xn3_3b m2_7 t2 m3_3 vss sg13_lv_nmos w=2u l=0.13u
xp3_3b m2_7 tb2 m3_3 vdd sg13_lv_pmos w=4u l=0.13u

* TREE LEVEL 4
xn4_0a m3_0 tb3 m4_0 vss sg13_lv_nmos w=2u l=0.13u
xp4_0a m3_0 t3 m4_0 vdd sg13_lv_pmos w=4u l=0.13u
xn4_0b m3_1 t3 m4_0 vss sg13_lv_nmos w=2u l=0.13u
xp4_0b m3_1 tb3 m4_0 vdd sg13_lv_pmos w=4u l=0.13u
xn4_1a m3_2 tb3 m4_1 vss sg13_lv_nmos w=2u l=0.13u
xp4_1a m3_2 t3 m4_1 vdd sg13_lv_pmos w=4u l=0.13u
xn4_1b m3_3 t3 m4_1 vss sg13_lv_nmos w=2u l=0.13u
xp4_1b m3_3 tb3 m4_1 vdd sg13_lv_pmos w=4u l=0.13u

* TREE LEVEL 5
xn5_0a m4_0 tb4 vtune vss sg13_lv_nmos w=2u l=0.13u
xp5_0a m4_0 t4 vtune vdd sg13_lv_pmos w=4u l=0.13u
xn5_0b m4_1 t4 vtune vss sg13_lv_nmos w=2u l=0.13u
xp5_0b m4_1 tb4 vtune vdd sg13_lv_pmos w=4u l=0.13u

.ends svf_vdac
