* heila_filter second-order gm-C low-pass

.subckt heila_filter vdd vss in out fc3 fc2 fc1 fc0 os5 os4 os3 os2 os1 os0

* bias, trim and gate biases
xbias vdd vss fc0 fc1 fc2 fc3 nf ib_gm1 ib_gm2 ib_gm3 ib_dac ib_buf vgp1 vgp2 vgp3 vgpb rdy
+ heila_bias
xdac vdd vss os0 os1 os2 os3 os4 os5 ib_dac trp trn heila_dac

* input prefilter
* A 150 kHz pole ahead of gm1's well keeps 1 MHz ripple out of the bulk-driven pair, where its
* square-law part would shift the average, and off gm1's gate-bulk path into nf.
xrpre in inw vss rhigh w=0.5u l=150u b=0 $ 490 kOhm, 9 uV of noise in the band
xcpre inw vss cap_cmim w=29.5u l=29.5u $ 1.3 pF with the 0.8 pF well, a 150 kHz pole

* integrators and damping
xgm1 vdd vss inw nf n1 ib_gm1 vgp1 trp trn heila_gm
xgm2 vdd vss n1 nf nf ib_gm2 vgp2 open2p open2n heila_gm
xgm3 vdd vss nf n1 n1 ib_gm3 vgp3 open3p open3n heila_gm
xc1a n1 vss cap_cmim w=64u l=64u $ 6.1 pF, two halves so each stays a regular MIM size
xc1b n1 vss cap_cmim w=64u l=64u $ 12.3 pF with the wells of gm2 and gm3 make the 14 pF node
xc2a nf vss cap_cmim w=62u l=62u $ 5.8 pF, two halves as on n1
xc2b nf vss cap_cmim w=62u l=62u $ nf carries four wells and the replicas besides

* gm1 gate pull-down
* Pull vgp1 down while the in well sits more than about 50 mV below it, so that gm1's common
* source follows a falling input instead of forward-biasing the in-side well.
xpd_tail pd_source ib_gm1 vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ 25 nA, one gm1 reference finger
xpd_in pd_trip inw pd_source pd_source sg13_lv_pmos w=20u l=2u ng=2 $ wide for a low V_SG at the top of the range
xpd_gate vss vgp1 pd_source pd_source sg13_lv_pmos w=20u l=2u ng=2 $ matches the in side
xpd_copy pd_ref ib_gm1 vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ 25 nA reference
xpd_diode pd_ref pd_ref vss vss sg13_lv_nmos w=5u l=5u ng=1 $ 25 nA
xpd_sink pd_trip pd_ref vss vss sg13_lv_nmos w=2.5u l=5u ng=1 $ 12.5 nA, half the tail, so the trip node swings to a rail
xpd_pull vgp1 pd_trip vss vss sg13_lv_nmos w=10u l=0.5u ng=1 $ outruns the replica source once tripped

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
