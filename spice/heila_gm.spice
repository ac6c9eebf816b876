* heila_gm bulk-driven transconductor, typed out by gen_heila_gm.py
.subckt heila_gm vdd vss inp inn out ib vgpp vgpn trp trn
* The two input devices have their own gate ports (vgpp on the inp side, vgpn on the inn
* side), so that gm1's gates can sit on separate nets and the inp well's gate-bulk charge
* does not reach the inn well. gm2 and gm3 tie both to one net.

* Reference
xref ib ib vdd vdd sg13_lv_pmos w=16u l=5u ng=4 $ gm/ID 28 at 6.25 nA/um, L 5u, table tt, four 25 nA fingers

* Tail from the sink leg
* Copy the sink bias into the tail, so that the tail is zero until the sinks conduct. A tail
* fed from ib ran while vbn charged the sink stacks' gates, and the pair's surplus current
* forward-biased the held wells by 0.6 V at power-up.
* two sink fingers at 75 nA, same density as the sinks
xtailcopy1 tailgate vbn tailcopy1 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy2 tailcopy1 vbn tailcopy2 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy3 tailcopy2 vbn tailcopy3 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy4 tailcopy3 vbn tailcopy4 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy5 tailcopy4 vbn tailcopy5 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy6 tailcopy5 vbn tailcopy6 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy7 tailcopy6 vbn tailcopy7 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy8 tailcopy7 vbn tailcopy8 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy9 tailcopy8 vbn tailcopy9 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy10 tailcopy9 vbn tailcopy10 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy11 tailcopy10 vbn tailcopy11 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy12 tailcopy11 vbn tailcopy12 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy13 tailcopy12 vbn tailcopy13 vss sg13_lv_nmos w=5.6u l=10u ng=2
xtailcopy14 tailcopy13 vbn vss vss sg13_lv_nmos w=5.6u l=10u ng=2
xtaildiode tailgate tailgate vdd vdd sg13_lv_pmos w=12u l=5u ng=3 $ three reference fingers, takes the 75 nA copy
xtail source tailgate vdd vdd sg13_lv_pmos w=48u l=5u ng=12 $ 4 x the copy, 300 nA, weak inversion holds it down to 0.1 V

* Input pair
xinputp trn vgpp source inp sg13_lv_pmos w=80u l=10u ng=8 $ 800 um2 for offset, drawn as two wells of four fingers, four times the replica in heila_bias
xinputn trp vgpn source inn sg13_lv_pmos w=80u l=10u ng=8 $ as xinputp

* Folding sinks
* 1960 um2 stack of fourteen for offset, the first stack's W/L at 187.5 nA, so the fold leg
* carries about 35 nA; five fingers a level
xsinka1 trn vbn sinka1 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka2 sinka1 vbn sinka2 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka3 sinka2 vbn sinka3 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka4 sinka3 vbn sinka4 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka5 sinka4 vbn sinka5 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka6 sinka5 vbn sinka6 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka7 sinka6 vbn sinka7 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka8 sinka7 vbn sinka8 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka9 sinka8 vbn sinka9 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka10 sinka9 vbn sinka10 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka11 sinka10 vbn sinka11 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka12 sinka11 vbn sinka12 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka13 sinka12 vbn sinka13 vss sg13_lv_nmos w=14u l=10u ng=5
xsinka14 sinka13 vbn vss vss sg13_lv_nmos w=14u l=10u ng=5
* as sinka
xsinkb1 trp vbn sinkb1 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb2 sinkb1 vbn sinkb2 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb3 sinkb2 vbn sinkb3 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb4 sinkb3 vbn sinkb4 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb5 sinkb4 vbn sinkb5 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb6 sinkb5 vbn sinkb6 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb7 sinkb6 vbn sinkb7 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb8 sinkb7 vbn sinkb8 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb9 sinkb8 vbn sinkb9 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb10 sinkb9 vbn sinkb10 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb11 sinkb10 vbn sinkb11 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb12 sinkb11 vbn sinkb12 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb13 sinkb12 vbn sinkb13 vss sg13_lv_nmos w=14u l=10u ng=5
xsinkb14 sinkb13 vbn vss vss sg13_lv_nmos w=14u l=10u ng=5

* Regulated NMOS cascodes
* Regulate the cascodes, since sg13_lv_nmos has gds/ID near 0.5 /V even at L 10u and a plain
* cascode leaves the cell near 55 dB.
xcascodea mirror gatea trn vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 30 at 35 nA with 0.2 V of source bias, saturated at 0.1 V
xcascodeb out gateb trp vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 30 at 35 nA with 0.2 V of source bias, saturated at 0.1 V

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
xcompa vdd gatea vdd vdd sg13_lv_pmos w=6u l=5u ng=1 $ 0.45 pF of inverted gate on the amplifier's output, 60 degrees in the cascode loop
xauxtailb auxb ib vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ one 25 nA reference finger
xauxsenseb gateb trp auxb vdd sg13_lv_pmos w=4u l=10u ng=1 $ gm/ID 29 at 12.5 nA, the well at vdd raises V_SG to keep 0.2 V of V_SD
xauxrefb auxloadb vref auxb vdd sg13_lv_pmos w=4u l=10u ng=1 $ matches the sense device
* two-device stack for output resistance, V_GS 0.13 V at 12.5 nA, table tt
xauxdiodb1 auxloadb auxloadb auxdiodb1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxdiodb2 auxdiodb1 auxloadb vss vss sg13_lv_nmos w=2u l=10u ng=1
* mirror of the diode stack
xauxloadb1 gateb auxloadb auxoutb1 vss sg13_lv_nmos w=2u l=10u ng=1
xauxloadb2 auxoutb1 auxloadb vss vss sg13_lv_nmos w=2u l=10u ng=1
xcompb vdd gateb vdd vdd sg13_lv_pmos w=6u l=5u ng=1 $ 0.45 pF of inverted gate on the amplifier's output, 60 degrees in the cascode loop

* PMOS cascode mirror
* Keep the mirror devices small, because 240 um2 ones put the mirror pole near 30 kHz and
* 9 degrees of lag into gm at 10 kHz.
* 32 um2 in four, 35 nA
xmirrora1 draina mirror mirrora1 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrora2 mirrora1 mirror mirrora2 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrora3 mirrora2 mirror mirrora3 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrora4 mirrora3 mirror vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* 32 um2 in four, 35 nA
xmirrorb1 drainb mirror mirrorb1 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrorb2 mirrorb1 mirror mirrorb2 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrorb3 mirrorb2 mirror mirrorb3 vdd sg13_lv_pmos w=1u l=8u ng=1
xmirrorb4 mirrorb3 mirror vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xcascodepa mirror vcp draina vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 27 at 35 nA, saturated at 0.12 V
xcascodepb out vcp drainb vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 27 at 35 nA, saturated at 0.12 V

* Sink bias
xbiasn vbn ib vdd vdd sg13_lv_pmos w=12u l=5u ng=3 $ three 25 nA reference fingers
* two sink fingers at 75 nA, same density as the sinks
xdiodn1 vbn vbn diodn1 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn2 diodn1 vbn diodn2 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn3 diodn2 vbn diodn3 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn4 diodn3 vbn diodn4 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn5 diodn4 vbn diodn5 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn6 diodn5 vbn diodn6 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn7 diodn6 vbn diodn7 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn8 diodn7 vbn diodn8 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn9 diodn8 vbn diodn9 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn10 diodn9 vbn diodn10 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn11 diodn10 vbn diodn11 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn12 diodn11 vbn diodn12 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn13 diodn12 vbn diodn13 vss sg13_lv_nmos w=5.6u l=10u ng=2
xdiodn14 diodn13 vbn vss vss sg13_lv_nmos w=5.6u l=10u ng=2

* Fold reference
* Hold the folding nodes at vref, which follows the sink overdrive over corners where a
* plain V_GS would not.
xfollow vdd vbn vref vss sg13_lv_nmos w=10u l=10u ng=1 $ V_GS 0.13 V at 75 nA, vref tracks the sink overdrive
* two sink fingers at 75 nA, same density as the sinks
xfollowsink1 vref vbn followsink1 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink2 followsink1 vbn followsink2 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink3 followsink2 vbn followsink3 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink4 followsink3 vbn followsink4 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink5 followsink4 vbn followsink5 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink6 followsink5 vbn followsink6 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink7 followsink6 vbn followsink7 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink8 followsink7 vbn followsink8 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink9 followsink8 vbn followsink9 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink10 followsink9 vbn followsink10 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink11 followsink10 vbn followsink11 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink12 followsink11 vbn followsink12 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink13 followsink12 vbn followsink13 vss sg13_lv_nmos w=5.6u l=10u ng=2
xfollowsink14 followsink13 vbn vss vss sg13_lv_nmos w=5.6u l=10u ng=2

* PMOS cascode bias
* stack of four at the PMOS cascodes' current, leaves 0.14 V across the mirror at the top of the swing
xdiodp1 vcp vcp diodp1 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp2 diodp1 vcp diodp2 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp3 diodp2 vcp diodp3 vdd sg13_lv_pmos w=1.5u l=10u ng=1
xdiodp4 diodp3 vcp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1
* one sink finger at 37.5 nA, same density as the sinks
xbiasp1 vcp vbn biasp1 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp2 biasp1 vbn biasp2 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp3 biasp2 vbn biasp3 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp4 biasp3 vbn biasp4 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp5 biasp4 vbn biasp5 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp6 biasp5 vbn biasp6 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp7 biasp6 vbn biasp7 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp8 biasp7 vbn biasp8 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp9 biasp8 vbn biasp9 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp10 biasp9 vbn biasp10 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp11 biasp10 vbn biasp11 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp12 biasp11 vbn biasp12 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp13 biasp12 vbn biasp13 vss sg13_lv_nmos w=2.8u l=10u ng=1
xbiasp14 biasp13 vbn vss vss sg13_lv_nmos w=2.8u l=10u ng=1
.ends
