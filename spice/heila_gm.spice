* heila_gm bulk-driven transconductor, typed out by gen_heila_gm.py
.subckt heila_gm vdd vss inp inn out ib vgp trp trn

* Reference and tail
xref ib ib vdd vdd sg13_lv_pmos w=16u l=5u ng=4 $ gm/ID 28 at 6.25 nA/um, L 5u, table tt, four 25 nA fingers
xtail source ib vdd vdd sg13_lv_pmos w=48u l=5u ng=12 $ 3 x ib in reference fingers, weak inversion holds 300 nA down to 0.1 V

* Input pair
xinputp trn vgp source inp sg13_lv_pmos w=40u l=10u ng=4 $ size matched by the replica in heila_bias, gm/ID 27 and gmb/ID 5.9 at 0.2 V forward V_SW, table tt
xinputn trp vgp source inn sg13_lv_pmos w=40u l=10u ng=4 $ size matched by the replica in heila_bias, gm/ID 27 and gmb/ID 5.9 at 0.2 V forward V_SW, table tt

* Folding sinks
* 490 um2 stack of seven, gm/ID 14 at 225 nA, L 10u row at the stack's W/L, table tt
xsinka1 trn vbn sinka1 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka2 sinka1 vbn sinka2 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka3 sinka2 vbn sinka3 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka4 sinka3 vbn sinka4 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka5 sinka4 vbn sinka5 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka6 sinka5 vbn sinka6 vss sg13_lv_nmos w=7u l=10u ng=3
xsinka7 sinka6 vbn vss vss sg13_lv_nmos w=7u l=10u ng=3
* 490 um2 stack of seven, gm/ID 14 at 225 nA, L 10u row at the stack's W/L, table tt
xsinkb1 trp vbn sinkb1 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb2 sinkb1 vbn sinkb2 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb3 sinkb2 vbn sinkb3 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb4 sinkb3 vbn sinkb4 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb5 sinkb4 vbn sinkb5 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb6 sinkb5 vbn sinkb6 vss sg13_lv_nmos w=7u l=10u ng=3
xsinkb7 sinkb6 vbn vss vss sg13_lv_nmos w=7u l=10u ng=3

* Regulated NMOS cascodes
* Regulate the cascodes, since sg13_lv_nmos has gds/ID near 0.5 /V even at L 10u and a plain
* cascode leaves the cell near 55 dB.
xcascodea mirror gatea trn vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 27 at 73 nA with 0.2 V of source bias, saturated at 0.1 V
xcascodeb out gateb trp vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 27 at 73 nA with 0.2 V of source bias, saturated at 0.1 V

* Cascode amplifiers
xauxtaila auxa ib vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ one 25 nA reference finger
xauxsensea gatea trn auxa vdd sg13_lv_pmos w=4u l=10u ng=1 $ gm/ID 29 at 12.5 nA, the well at vdd raises V_SG to keep 0.2 V of V_SD
xauxrefa auxloada vref auxa vdd sg13_lv_pmos w=4u l=10u ng=1 $ matches the sense device
* two-device stack for output resistance, V_GS 0.13 V at 12.5 nA, table tt
xauxdioda1 auxloada auxloada auxdioda1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxdioda2 auxdioda1 auxloada vss vss sg13_lv_nmos w=2u l=10u ng=1
* mirror of the diode stack
xauxloada1 gatea auxloada auxouta1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxloada2 auxouta1 auxloada vss vss sg13_lv_nmos w=2u l=10u ng=1
xauxtailb auxb ib vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ one 25 nA reference finger
xauxsenseb gateb trp auxb vdd sg13_lv_pmos w=4u l=10u ng=1 $ gm/ID 29 at 12.5 nA, the well at vdd raises V_SG to keep 0.2 V of V_SD
xauxrefb auxloadb vref auxb vdd sg13_lv_pmos w=4u l=10u ng=1 $ matches the sense device
* two-device stack for output resistance, V_GS 0.13 V at 12.5 nA, table tt
xauxdiodb1 auxloadb auxloadb auxdiodb1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxdiodb2 auxdiodb1 auxloadb vss vss sg13_lv_nmos w=2u l=10u ng=1
* mirror of the diode stack
xauxloadb1 gateb auxloadb auxoutb1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxloadb2 auxoutb1 auxloadb vss vss sg13_lv_nmos w=2u l=10u ng=1

* PMOS cascode mirror
* Keep the mirror devices small, because 240 um2 ones put the mirror pole near 30 kHz and
* 9 degrees of lag into gm at 10 kHz.
* 16 um2, gm/ID 10.5 at 73 nA, table tt
xmirrora1 draina mirror mirrora1 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrora2 mirrora1 mirror vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* 16 um2, gm/ID 10.5 at 73 nA, table tt
xmirrorb1 drainb mirror mirrorb1 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrorb2 mirrorb1 mirror vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xcascodepa mirror vcp draina vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 24 at 73 nA, saturated at 0.12 V
xcascodepb out vcp drainb vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 24 at 73 nA, saturated at 0.12 V

* Sink bias
xbiasn vbn ib vdd vdd sg13_lv_pmos w=12u l=5u ng=3 $ three 25 nA reference fingers
* one sink finger at 75 nA, same density as the sinks
xdiodn1 vbn vbn diodn1 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn2 diodn1 vbn diodn2 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn3 diodn2 vbn diodn3 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn4 diodn3 vbn diodn4 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn5 diodn4 vbn diodn5 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn6 diodn5 vbn diodn6 vss sg13_lv_nmos w=2.33u l=10u ng=1
xdiodn7 diodn6 vbn vss vss sg13_lv_nmos w=2.33u l=10u ng=1

* Fold reference
* Hold the folding nodes at vref, which follows the sink overdrive over corners where a
* plain V_GS would not.
xfollow vdd vbn vref vss sg13_lv_nmos w=10u l=10u ng=1 $ V_GS 0.13 V at 75 nA, vref tracks the sink overdrive
* one sink finger at 75 nA, same density as the sinks
xfollowsink1 vref vbn followsink1 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink2 followsink1 vbn followsink2 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink3 followsink2 vbn followsink3 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink4 followsink3 vbn followsink4 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink5 followsink4 vbn followsink5 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink6 followsink5 vbn followsink6 vss sg13_lv_nmos w=2.33u l=10u ng=1
xfollowsink7 followsink6 vbn vss vss sg13_lv_nmos w=2.33u l=10u ng=1

* PMOS cascode bias
* stack of four, gm/ID 8 and V_SG 0.56 V at 75 nA leave 0.17 V across the mirror, table tt
xdiodp1 vcp vcp diodp1 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp2 diodp1 vcp diodp2 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp3 diodp2 vcp diodp3 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp4 diodp3 vcp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1
* one sink finger at 75 nA, same density as the sinks
xbiasp1 vcp vbn biasp1 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp2 biasp1 vbn biasp2 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp3 biasp2 vbn biasp3 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp4 biasp3 vbn biasp4 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp5 biasp4 vbn biasp5 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp6 biasp5 vbn biasp6 vss sg13_lv_nmos w=2.33u l=10u ng=1
xbiasp7 biasp6 vbn vss vss sg13_lv_nmos w=2.33u l=10u ng=1

* Wire loads
cw_source source vss 3f $ wire load estimate
cw_mirror mirror vss 3f $ wire load estimate
cw_gatea gatea vss 3f $ wire load estimate
cw_gateb gateb vss 3f $ wire load estimate
cw_vbn vbn vss 3f $ wire load estimate
cw_vref vref vss 3f $ wire load estimate
cw_vcp vcp vss 3f $ wire load estimate
cw_draina draina vss 3f $ wire load estimate
cw_drainb drainb vss 3f $ wire load estimate
.ends
