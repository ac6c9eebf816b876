* heila_buf output follower

.subckt heila_buf vdd vss inp inn out ib vgp

* terminate ib and copy it
xmpb ib ib vdd vdd sg13_lv_pmos w=10u l=5u ng=1 $ 25 nA/um, gm/ID 22, V_SG 0.36 V (table tt, L 5u)
xmpt cs ib vdd vdd sg13_lv_pmos w=20u l=5u ng=2 $ 2 x ib, weak inversion stays saturated at 0.1 V
xmps sinkref ib vdd vdd sg13_lv_pmos w=2.5u l=5u ng=1 $ ib / 4, the sinks carry 6 x this
xmpn cascgate ib vdd vdd sg13_lv_pmos w=2.5u l=5u ng=1 $ ib / 4 for the cascode gates
xmpm outgate ib vdd vdd sg13_lv_pmos w=5u l=5u ng=1 $ ib / 2 for the output sink

* Hold the sink reference at the fold voltage with a follower loop. A plain diode sits at
* 0.05 to 0.2 V, where the kit's NMOS current still depends on V_DS, and the sinks then
* drift 17 % against it from 27 to 85 C.
xmnbc sinkref cascgate refmid vss sg13_lv_nmos w=1.5u l=5u ng=1 $ the density of xmn3, so refmid sits at the fold voltage
xmnb refmid sinkgate vss vss sg13_lv_nmos w=10u l=10u ng=2 $ two sink fingers, 6 nA/um, gm/ID 30 (table tt, L 10u)
xmnf1 vdd sinkref shift1 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ four in series make one 40u long follower
xmnf2 shift1 sinkref shift2 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnf1
xmnf3 shift2 sinkref shift3 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnf1
xmnf4 shift3 sinkref sinkgate vss sg13_lv_nmos w=0.3u l=10u ng=1 $ as xmnf1
xmnfb sinkgate sinkgate vss vss sg13_lv_nmos w=5u l=10u ng=1 $ one sink finger loads the follower
xmcr vdd sinkref vdd vdd sg13_lv_pmos w=10u l=8u ng=1 $ 1.4 pF while inverted, dominant pole of the loop
xmcrn vss sinkref vss vss sg13_lv_nmos w=10u l=8u ng=1 $ inverted at ss_cold, where xmcr is not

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
xmp1 fold1 vgp cs inn sg13_lv_pmos w=10u l=2u ng=1 $ 25 nA/um at forward V_SW 0.2 V, gm/ID 26, gmb/ID 5.7 (table tt, L 2u)
xmp2 fold2 vgp cs inp sg13_lv_pmos w=10u l=2u ng=1 $ as xmp1

* folding sinks and cascodes
xmn1 fold1 sinkgate vss vss sg13_lv_nmos w=60u l=10u ng=12 $ 6 x xmnb, 600 um2 keeps each sink near 1.3 mV of offset
xmn2 fold2 sinkgate vss vss sg13_lv_nmos w=60u l=10u ng=12 $ as xmn1
xmn3 mirror cascgate fold1 vss sg13_lv_nmos w=5u l=5u ng=1 $ 175 nA at 35 nA/um, gm/ID 27 (table tt, L 5u)
xmn4 stage1 cascgate fold2 vss sg13_lv_nmos w=5u l=5u ng=1 $ as xmn3

* mirror load
xmp3 mirror mirror vdd vdd sg13_lv_pmos w=5u l=5u ng=1 $ 35 nA/um, gm/ID 20 (table tt, L 5u), mirror pole above 1 MHz
xmp4 stage1 mirror vdd vdd sg13_lv_pmos w=5u l=5u ng=1 $ as xmp3

* output stage
xmp6 out stage1 vdd vdd sg13_lv_pmos w=7u l=1u ng=1 $ 1.3 uA, W/L 7 x that of xmp3 so stage1 rests at the mirror voltage
xmn6 out outgate vss vss sg13_lv_nmos w=4u l=10u ng=1 $ 8 x xmnm, gds/ID 0.27 against 0.55 in weak inversion (table tt)

* Miller compensation
xcc zero out cap_cmim w=20u l=20u $ 0.6 pF, unity gain near 340 kHz with gm_b 1.43 uS
xrz stage1 zero vss rppd w=0.5u l=80u $ 42 kOhm, about 1/gm of xmp6, moves the right-half-plane zero away

* wire load estimate
cw_cs cs vss 5f
cw_fold1 fold1 vss 3f
cw_fold2 fold2 vss 3f
cw_mirror mirror vss 3f
cw_stage1 stage1 vss 3f
cw_zero zero vss 2f
cw_sinkgate sinkgate vss 5f
cw_sinkref sinkref vss 2f
cw_refmid refmid vss 2f
cw_cascgate cascgate vss 3f
cw_outgate outgate vss 3f

.ends heila_buf
