* heila_filter second-order gm-C low-pass

.subckt heila_filter vdd vss in out fc3 fc2 fc1 fc0 os5 os4 os3 os2 os1 os0

* bias, trim and gate biases
xbias vdd vss fc0 fc1 fc2 fc3 nf ib_gm1 ib_gm2 ib_gm3 ib_dac ib_buf vgp1 vgp2 vgp3 vgpb rdy
+ heila_bias
xdac vdd vss os0 os1 os2 os3 os4 os5 ib_dac trp trn heila_dac

* input prefilter
* A 100 kHz pole ahead of gm1's well keeps 1 MHz ripple out of the bulk-driven pair, where its
* square-law part would shift the average, and off gm1's gate-bulk path into nf.
xrpre in inw vss rhigh w=0.5u l=150u b=0 $ 490 kOhm, 9 uV of noise in the band
xcpre inw vss cap_cmim w=29.5u l=29.5u $ 1.3 pF, with the 1.75 pF well a 105 kHz pole

* gm1's gate nets
* Feed gm1's two gates from vgp1 through a resistor each and decouple each gate alone. The
* in well's gate-bulk charge then meets two RC sections before the nf well, where one shared
* net passed it straight on. The resistors carry only the gates' tunnelling current, and
* the two are equal, so the gates keep the replica's DC.
xrgate1p vgp1 vgp1p vss rhigh w=0.5u l=150u b=0 $ 490 kOhm, 15 uV more noise than one shared net; 250 kOhm raised the 5 kHz gain 0.29 dB at tt
xrgate1n vgp1 vgp1n vss rhigh w=0.5u l=150u b=0 $ matches xrgate1p, so both gates drop alike
xcgate1p vgp1p vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xcgate1n vgp1n vss cap_cmim w=36.5u l=36.5u $ 2.0 pF

* integrators and damping
xgm1 vdd vss inw nf n1 ib_gm1 vgp1p vgp1n trp trn heila_gm
xgm2 vdd vss n1 nf nf ib_gm2 vgp2 vgp2 open2p open2n heila_gm
xgm3 vdd vss nf n1 n1 ib_gm3 vgp3 vgp3 open3p open3n heila_gm
xc1a n1 vss cap_cmim w=67u l=67u $ 6.7 pF, two halves so each stays a regular MIM size
xc1b n1 vss cap_cmim w=67u l=67u $ 13.4 pF and the 800 um2 wells of gm2 and gm3 (3.5 pF)
xc2a nf vss cap_cmim w=58u l=58u $ 5.0 pF, two halves as on n1
xc2b nf vss cap_cmim w=58u l=58u $ nf carries four 800 um2 wells (7 pF) and the replicas besides

* gm1 gate pull-down
* Pull both of gm1's gates down while the in well sits more than about 0.12 V below nf, so
* that gm1's common source follows a falling input instead of forward-biasing the in-side
* well. The pair compares inw with nf, which the DC loop holds equal, so the threshold does
* not move with V_SW0 or the pair's V_SG. Pull at the gates, behind their 490 kOhm feeds.
xpd_tail pd_source ib_gm1 vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ 25 nA, one gm1 reference finger
xpd_in pd_trip inw pd_source pd_source sg13_lv_pmos w=1u l=2u ng=1 $ 1/32 of the nf side, takes half the tail 3.5 n U_T below nf
xpd_nf vss nf pd_source pd_source sg13_lv_pmos w=32u l=2u ng=4 $ carries the tail while the well follows nf
xpd_copy pd_ref ib_gm1 vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ 25 nA reference
xpd_diode pd_ref pd_ref vss vss sg13_lv_nmos w=5u l=5u ng=1 $ 25 nA
xpd_sink pd_trip pd_ref vss vss sg13_lv_nmos w=2.5u l=5u ng=1 $ 12.5 nA, half the tail, so the trip node swings to a rail
xpd_pullp vgp1p pd_trip vss vss sg13_lv_nmos w=1u l=2u ng=1 $ microamps once tripped, long so that it leaks little hot
xpd_pulln vgp1n pd_trip vss vss sg13_lv_nmos w=1u l=2u ng=1 $ the nf side's gate alike

* output follower
xbuf vdd vss nf out out ib_buf vgpb heila_buf

* precharge while rdy is low
xinv_p rdyb rdy vdd vdd sg13_lv_pmos w=0.5u l=0.15u ng=1 $ small inverter, drives six gates
xinv_n rdyb rdy vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1 $ small inverter
xpre1_n n1 rdyb in vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 10 pF in a few us, long against leakage
xpre1_p n1 rdy in vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ passes the upper half of the range
xpre2_n nf rdyb in vss sg13_lv_nmos w=1u l=0.5u ng=1 $ as on n1
xpre2_p nf rdy in vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ as on n1

* wire load estimate
cw_in in vss 50f
cw_n1 n1 vss 20f
cw_nf nf vss 30f
cw_out out vss 20f
cw_inw inw vss 10f
cw_trp trp vss 5f
cw_trn trn vss 5f
cw_rdy rdy vss 5f

.ends heila_filter
