* heila_buf output follower

.subckt heila_buf vdd vss inp inn out ib vgp

* terminate ib and copy it
xmpb ib ib vdd vdd sg13_lv_pmos w=10u l=5u ng=1 $ 25 nA/um, gm/ID 22, V_SG 0.36 V (table tt, L 5u)
xmps sinkgate ib vdd vdd sg13_lv_pmos w=6u l=5u ng=1 $ 150 nA into the sink diode
xmpn cascgate ib vdd vdd sg13_lv_pmos w=2.5u l=5u ng=1 $ ib / 4 for the cascode gates
xmpm outgate ib vdd vdd sg13_lv_pmos w=5u l=5u ng=1 $ ib / 2 for the output sink

* sink reference
* Run the sinks in moderate inversion from a plain diode. Its V_DS of about 0.3 V against
* the sinks' 0.22 V costs 2 % of current, and no loop is needed.
xmnd1 sinkgate sinkgate diode1 vss sg13_lv_nmos w=5u l=10u ng=1 $ half a sink, twelve 10u devices make one 120u long diode
xmnd2 diode1 sinkgate diode2 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd3 diode2 sinkgate diode3 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd4 diode3 sinkgate diode4 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd5 diode4 sinkgate diode5 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd6 diode5 sinkgate diode6 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd7 diode6 sinkgate diode7 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd8 diode7 sinkgate diode8 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd9 diode8 sinkgate diode9 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd10 diode9 sinkgate diode10 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd11 diode10 sinkgate diode11 vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1
xmnd12 diode11 sinkgate vss vss sg13_lv_nmos w=5u l=10u ng=1 $ as xmnd1

* tail from the sink leg
* Copy the sink gate into the tail, so the tail is zero until the sinks conduct and the fold
* legs keep a fifth of the sink current at every instant of power-up.
xmnt1 tailgate sinkgate tailcopy1 vss sg13_lv_nmos w=8u l=10u ng=1 $ 0.8 of a sink, half the tail
xmnt2 tailcopy1 sinkgate tailcopy2 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt3 tailcopy2 sinkgate tailcopy3 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt4 tailcopy3 sinkgate tailcopy4 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt5 tailcopy4 sinkgate tailcopy5 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt6 tailcopy5 sinkgate tailcopy6 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt7 tailcopy6 sinkgate tailcopy7 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt8 tailcopy7 sinkgate tailcopy8 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt9 tailcopy8 sinkgate tailcopy9 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt10 tailcopy9 sinkgate tailcopy10 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt11 tailcopy10 sinkgate tailcopy11 vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmnt12 tailcopy11 sinkgate vss vss sg13_lv_nmos w=8u l=10u ng=1 $ as xmnt1
xmptd tailgate tailgate vdd vdd sg13_lv_pmos w=10u l=5u ng=1 $ as xmpb
xmpt cs tailgate vdd vdd sg13_lv_pmos w=20u l=5u ng=2 $ 2 x xmptd, 500 nA

* cascode gates
* Make the diode 40u long so that it runs in moderate inversion. Its V_GS then falls more
* slowly with temperature than that of the weakly inverted cascodes, and the fold nodes
* stay between 0.2 and 0.26 V at every corner.
xmnc1 cascgate cascgate cascmid1 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ four in series make one 40u long diode
xmnc2 cascmid1 cascgate cascmid2 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnc1
xmnc3 cascmid2 cascgate cascmid3 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnc1
xmnc4 cascmid3 cascgate vss vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnc1

* output sink reference
xmnm outgate outgate vss vss sg13_lv_nmos w=0.5u l=10u ng=1 $ 250 nA/um, gm/ID 14, V_GS 0.28 V (table tt, L 10u)

* bulk-driven input pair
xmp1 fold1 vgp cs inn sg13_lv_pmos w=80u l=10u ng=8 $ 800 um2, 3.1 nA/um, gm/ID 27, gm_b/gm 0.2 at V_SW 0.1 V
xmp2 fold2 vgp cs inp sg13_lv_pmos w=80u l=10u ng=8 $ as xmp1

* folding sinks
xmna1 fold1 sinkgate sinka1 vss sg13_lv_nmos w=10u l=10u ng=1 $ 310 nA, gm/ID 12, 1200 um2 in all
xmna2 sinka1 sinkgate sinka2 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna3 sinka2 sinkgate sinka3 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna4 sinka3 sinkgate sinka4 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna5 sinka4 sinkgate sinka5 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna6 sinka5 sinkgate sinka6 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna7 sinka6 sinkgate sinka7 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna8 sinka7 sinkgate sinka8 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna9 sinka8 sinkgate sinka9 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna10 sinka9 sinkgate sinka10 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna11 sinka10 sinkgate sinka11 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmna12 sinka11 sinkgate vss vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmnb1 fold2 sinkgate sinkb1 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmna1
xmnb2 sinkb1 sinkgate sinkb2 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb3 sinkb2 sinkgate sinkb3 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb4 sinkb3 sinkgate sinkb4 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb5 sinkb4 sinkgate sinkb5 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb6 sinkb5 sinkgate sinkb6 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb7 sinkb6 sinkgate sinkb7 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb8 sinkb7 sinkgate sinkb8 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb9 sinkb8 sinkgate sinkb9 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb10 sinkb9 sinkgate sinkb10 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb11 sinkb10 sinkgate sinkb11 vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1
xmnb12 sinkb11 sinkgate vss vss sg13_lv_nmos w=10u l=10u ng=1 $ as xmnb1

* folding cascodes
xmn3 mirror cascgate fold1 vss sg13_lv_nmos w=2u l=5u ng=1 $ 60 nA, gm/ID 27
xmn4 stage1 cascgate fold2 vss sg13_lv_nmos w=2u l=5u ng=1 $ as xmn3

* mirror load
xmp3a mirror mirror mirrora vdd sg13_lv_pmos w=2u l=10u ng=1 $ two in series, 60 nA at gm/ID 14
xmp3b mirrora mirror vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as xmp3a
xmp4a stage1 mirror mirrorb vdd sg13_lv_pmos w=2u l=10u ng=1 $ as xmp3a
xmp4b mirrorb mirror vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as xmp3a

* output stage
xmp6 out stage1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 1.3 uA at the mirror's V_SG
xmn6 out outgate vss vss sg13_lv_nmos w=4u l=10u ng=1 $ 8 x xmnm, gds/ID 0.27 against 0.55 in weak inversion (table tt)

* Miller compensation
* Take 2 pF and a zero near 600 kHz, because the mirror's pole near 180 kHz (0.65 pF of
* gate at 85 nA) and the reservoir on out left only 58 to 63 degrees at ff_hot with less.
xcc zero out cap_cmim w=36.5u l=36.5u $ 2.0 pF, unity gain 100 to 145 kHz
xrz stage1 zero vss rppd w=0.5u l=350u $ 187 kOhm, 3.3 / gm of xmp6 at tt

* reservoir on out
* Share the ADC's kick with 2 pF more on out. A 2 pF sampling capacitor arriving 0.36 V
* away moved out by 206 mV and took the out-side junction to 412 mV at ss, -40 C, 1.32 V.
xcres out vss cap_cmim w=36.5u l=36.5u $ 2.0 pF, a third off the kick beside the well's 1.6 pF

* wire load estimate
cw_cs cs vss 10f
cw_fold1 fold1 vss 5f
cw_fold2 fold2 vss 5f
cw_mirror mirror vss 3f
cw_stage1 stage1 vss 3f
cw_zero zero vss 2f
cw_sinkgate sinkgate vss 10f
cw_tailgate tailgate vss 3f
cw_cascgate cascgate vss 3f
cw_outgate outgate vss 3f

.ends heila_buf
