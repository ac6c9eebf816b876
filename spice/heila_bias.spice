* heila_bias constant-gm bias and gate biases
.subckt heila_bias vdd vss fc0 fc1 fc2 fc3 nf ib_gm1 ib_gm2 ib_gm3 ib_dac ib_buf vgp1 vgp2 vgp3 vgpb rdy

* Beta multiplier core
* Both core PMOS have their wells on vdd, so the resistor carries UT ln 8 without the slope factor.
xcore_ref core_gate core_gate vdd vdd sg13_lv_pmos w=60u l=1u ng=12 $ gm/ID 30.5 of 31.2, IC 0.02 at 9.8 nA/um, L 1u, table tt, 50 nA fingers
xcore_degenerated core_cascode core_gate core_source vdd sg13_lv_pmos w=480u l=1u ng=96 $ eight times the reference fingers
xcore_cascode core_cascode core_cascode core_sink_gate vss sg13_lv_nmos w=4u l=1u ng=1 $ stacked diode, gm/ID 27 at 148 nA/um, L 1u, table tt
xcore_sink core_sink_gate core_sink_gate vss vss sg13_lv_nmos w=5u l=5u ng=1 $ gm/ID 21 at 118 nA/um, L 5u, table tt
xcore_mirror_cascode core_gate core_cascode core_mirror vss sg13_lv_nmos w=4u l=1u ng=1 $ gives both sinks one V_DS
xcore_mirror core_mirror core_sink_gate vss vss sg13_lv_nmos w=5u l=5u ng=1 $ matches the diode sink

* Cutoff string, typed out by gen_heila_bias.py
* The four pins select one of 16 taps. The segments grow by the step, so every code moves
* the core current by the same 4.2 % and the sixteen span 1.85. A binary series string
* cannot have both, as its largest step is its smallest segment over the fixed part.
xcore_fixed1 core_source core_fixed_joint1 vss rppd w=1u l=137.67u b=0 $ 70.88 kOhm, the string at code 15 less the switches
xcore_fixed2 core_fixed_joint1 core_tap15 vss rppd w=1u l=137.67u b=0 $ next piece
xcore_segment14 core_tap15 core_tap14 vss rppd w=1u l=11.47u b=0 $ 3.02 kOhm, 4.2 % of the string at code 15
xcore_segment13 core_tap14 core_tap13 vss rppd w=1u l=11.96u b=0 $ 3.14 kOhm, 4.2 % of the string at code 14
xcore_segment12 core_tap13 core_tap12 vss rppd w=1u l=12.48u b=0 $ 3.28 kOhm, 4.2 % of the string at code 13
xcore_segment11 core_tap12 core_tap11 vss rppd w=1u l=13.01u b=0 $ 3.41 kOhm, 4.2 % of the string at code 12
xcore_segment10 core_tap11 core_tap10 vss rppd w=1u l=13.57u b=0 $ 3.56 kOhm, 4.2 % of the string at code 11
xcore_segment9 core_tap10 core_tap9 vss rppd w=1u l=14.15u b=0 $ 3.71 kOhm, 4.2 % of the string at code 10
xcore_segment8 core_tap9 core_tap8 vss rppd w=1u l=14.76u b=0 $ 3.86 kOhm, 4.2 % of the string at code 9
xcore_segment7 core_tap8 core_tap7 vss rppd w=1u l=15.39u b=0 $ 4.02 kOhm, 4.2 % of the string at code 8
xcore_segment6 core_tap7 core_tap6 vss rppd w=1u l=16.05u b=0 $ 4.19 kOhm, 4.2 % of the string at code 7
xcore_segment5 core_tap6 core_tap5 vss rppd w=1u l=16.73u b=0 $ 4.37 kOhm, 4.2 % of the string at code 6
xcore_segment4 core_tap5 core_tap4 vss rppd w=1u l=17.45u b=0 $ 4.55 kOhm, 4.2 % of the string at code 5
xcore_segment3 core_tap4 core_tap3 vss rppd w=1u l=18.19u b=0 $ 4.74 kOhm, 4.2 % of the string at code 4
xcore_segment2 core_tap3 core_tap2 vss rppd w=1u l=18.97u b=0 $ 4.94 kOhm, 4.2 % of the string at code 3
xcore_segment1 core_tap2 core_tap1 vss rppd w=1u l=19.77u b=0 $ 5.15 kOhm, 4.2 % of the string at code 2
xcore_segment0 core_tap1 core_tap0 vss rppd w=1u l=20.62u b=0 $ 5.37 kOhm, 4.2 % of the string at code 1
* Select the tap from vdd, where every switch has the whole supply as V_SG.
xcore_switch0_0 core_mux1_0 fc0 core_tap0 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_1 core_mux1_0 fc0_bar core_tap1 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_2 core_mux1_1 fc0 core_tap2 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_3 core_mux1_1 fc0_bar core_tap3 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_4 core_mux1_2 fc0 core_tap4 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_5 core_mux1_2 fc0_bar core_tap5 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_6 core_mux1_3 fc0 core_tap6 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_7 core_mux1_3 fc0_bar core_tap7 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_8 core_mux1_4 fc0 core_tap8 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_9 core_mux1_4 fc0_bar core_tap9 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_10 core_mux1_5 fc0 core_tap10 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_11 core_mux1_5 fc0_bar core_tap11 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_12 core_mux1_6 fc0 core_tap12 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_13 core_mux1_6 fc0_bar core_tap13 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_14 core_mux1_7 fc0 core_tap14 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch0_15 core_mux1_7 fc0_bar core_tap15 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_0 core_mux2_0 fc1 core_mux1_0 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_1 core_mux2_0 fc1_bar core_mux1_1 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_2 core_mux2_1 fc1 core_mux1_2 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_3 core_mux2_1 fc1_bar core_mux1_3 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_4 core_mux2_2 fc1 core_mux1_4 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_5 core_mux2_2 fc1_bar core_mux1_5 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_6 core_mux2_3 fc1 core_mux1_6 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch1_7 core_mux2_3 fc1_bar core_mux1_7 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch2_0 core_mux3_0 fc2 core_mux2_0 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch2_1 core_mux3_0 fc2_bar core_mux2_1 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch2_2 core_mux3_1 fc2 core_mux2_2 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch2_3 core_mux3_1 fc2_bar core_mux2_3 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch3_0 vdd fc3 core_mux3_0 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
xcore_switch3_1 vdd fc3_bar core_mux3_1 vdd sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %
* wire load estimate of the taps and the selector
cw_core_tap0 core_tap0 vss 1f
cw_core_tap1 core_tap1 vss 1f
cw_core_tap2 core_tap2 vss 1f
cw_core_tap3 core_tap3 vss 1f
cw_core_tap4 core_tap4 vss 1f
cw_core_tap5 core_tap5 vss 1f
cw_core_tap6 core_tap6 vss 1f
cw_core_tap7 core_tap7 vss 1f
cw_core_tap8 core_tap8 vss 1f
cw_core_tap9 core_tap9 vss 1f
cw_core_tap10 core_tap10 vss 1f
cw_core_tap11 core_tap11 vss 1f
cw_core_tap12 core_tap12 vss 1f
cw_core_tap13 core_tap13 vss 1f
cw_core_tap14 core_tap14 vss 1f
cw_core_tap15 core_tap15 vss 1f
cw_core_mux1_0 core_mux1_0 vss 2f
cw_core_mux1_1 core_mux1_1 vss 2f
cw_core_mux1_2 core_mux1_2 vss 2f
cw_core_mux1_3 core_mux1_3 vss 2f
cw_core_mux1_4 core_mux1_4 vss 2f
cw_core_mux1_5 core_mux1_5 vss 2f
cw_core_mux1_6 core_mux1_6 vss 2f
cw_core_mux1_7 core_mux1_7 vss 2f
cw_core_mux2_0 core_mux2_0 vss 2f
cw_core_mux2_1 core_mux2_1 vss 2f
cw_core_mux2_2 core_mux2_2 vss 2f
cw_core_mux2_3 core_mux2_3 vss 2f
cw_core_mux3_0 core_mux3_0 vss 2f
cw_core_mux3_1 core_mux3_1 vss 2f
* End of the cutoff string

* Trim code complements
xinverter3_p fc3_bar fc3 vdd vdd sg13_lv_pmos w=0.3u l=0.15u ng=1 $ minimum inverter
xinverter3_n fc3_bar fc3 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 $ minimum inverter
xinverter2_p fc2_bar fc2 vdd vdd sg13_lv_pmos w=0.3u l=0.15u ng=1 $ minimum inverter
xinverter2_n fc2_bar fc2 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 $ minimum inverter
xinverter1_p fc1_bar fc1 vdd vdd sg13_lv_pmos w=0.3u l=0.15u ng=1 $ minimum inverter
xinverter1_n fc1_bar fc1 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 $ minimum inverter
xinverter0_p fc0_bar fc0 vdd vdd sg13_lv_pmos w=0.3u l=0.15u ng=1 $ minimum inverter
xinverter0_n fc0_bar fc0 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 $ minimum inverter

* Start-up
* The pull-up's gates sit on core_cascode, so it is strong only while the core is at zero.
xstart_pull1 start core_cascode start_stack vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ weak, loses to the detector
xstart_pull2 start_stack core_cascode vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ second half of the stack
xstart_detect start core_sink_gate vss vss sg13_lv_nmos w=5u l=5u ng=1 $ one core current
xstart_kick core_gate start vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ 0.5 uA kick, long against leakage when off

* Main sink mirror
* Unit finger w=1u l=10u at 8.33 nA, 7 units for ib_gm3 against 12 for ib_gm1. The gate nets
* follow nf, so the wells' gate-bulk capacitance takes part of the damping and gm3 runs at 7/12
* of gm1, not 5/12, for a Q of 0.71 in the filter. At ff_hot
* the units sit at V_GS = V_DS near 50 mV, short of saturation, so a second cascode holds
* every output's first cascode at the input's V_DS; with one, its DIBL left 8 % of error.
xmain_copy main_cascode2 core_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ two core fingers, 100 nA
xmain_cascode2 main_cascode2 main_cascode2 main_cascode1 vss sg13_lv_nmos w=12u l=2u ng=12 $ gm/ID 31 at 8.3 nA/um, L 2u, table tt
xmain_cascode1 main_cascode1 main_cascode1 main_gate vss sg13_lv_nmos w=12u l=2u ng=12 $ twelve cascode units
xmain_sink main_gate main_gate vss vss sg13_lv_nmos w=12u l=10u ng=12 $ gm/ID 29 at 8.3 nA/um, L 10u, table tt
xgm1_sink gm1_bottom main_gate vss vss sg13_lv_nmos w=12u l=10u ng=12 $ 12 units, 100 nA
xgm1_cascode1 gm1_middle main_cascode1 gm1_bottom vss sg13_lv_nmos w=12u l=2u ng=12 $ 12 cascode units
xgm1_cascode2 ib_gm1 main_cascode2 gm1_middle vss sg13_lv_nmos w=12u l=2u ng=12 $ 12 cascode units
xgm2_sink gm2_bottom main_gate vss vss sg13_lv_nmos w=12u l=10u ng=12 $ 12 units, 100 nA
xgm2_cascode1 gm2_middle main_cascode1 gm2_bottom vss sg13_lv_nmos w=12u l=2u ng=12 $ 12 cascode units
xgm2_cascode2 ib_gm2 main_cascode2 gm2_middle vss sg13_lv_nmos w=12u l=2u ng=12 $ 12 cascode units
xgm3_sink gm3_bottom main_gate vss vss sg13_lv_nmos w=7u l=10u ng=7 $ 7 units, 58.3 nA
xgm3_cascode1 gm3_middle main_cascode1 gm3_bottom vss sg13_lv_nmos w=7u l=2u ng=7 $ 7 cascode units
xgm3_cascode2 ib_gm3 main_cascode2 gm3_middle vss sg13_lv_nmos w=7u l=2u ng=7 $ 7 cascode units
xbuf_sink buf_bottom main_gate vss vss sg13_lv_nmos w=30u l=10u ng=30 $ 30 units, 250 nA
xbuf_cascode1 buf_middle main_cascode1 buf_bottom vss sg13_lv_nmos w=30u l=2u ng=30 $ 30 cascode units
xbuf_cascode2 ib_buf main_cascode2 buf_middle vss sg13_lv_nmos w=30u l=2u ng=30 $ 30 cascode units

* DAC sink mirror
xdac_copy dac_cascode2 core_gate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ one core finger, 50 nA
xdac_cascode2 dac_cascode2 dac_cascode2 dac_cascode1 vss sg13_lv_nmos w=5u l=2u ng=5 $ five cascode units
xdac_cascode1 dac_cascode1 dac_cascode1 dac_gate vss sg13_lv_nmos w=5u l=2u ng=5 $ five cascode units
xdac_sink dac_gate dac_gate vss vss sg13_lv_nmos w=5u l=10u ng=5 $ main unit at 10 nA
xdac_out_sink dac_bottom dac_gate vss vss sg13_lv_nmos w=2u l=10u ng=2 $ 2 of 5 units, 20 nA
xdac_out_cascode1 dac_middle dac_cascode1 dac_bottom vss sg13_lv_nmos w=2u l=2u ng=2 $ 2 cascode units
xdac_out_cascode2 ib_dac dac_cascode2 dac_middle vss sg13_lv_nmos w=2u l=2u ng=2 $ 2 cascode units

* Replica sinks
* Three-device stacks, which stay within 7 % from 0.2 to 0.8 V of V_DS. A cascode has no
* room where vgp falls to 0.17 V.
xreplica_copy replica_gate core_gate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ one core finger, 50 nA
xreplica_diode1 replica_gate replica_gate replica_stack1 vss sg13_lv_nmos w=1.6u l=10u ng=1 $ gm/ID 29 at 31 nA/um, composite L 30u, table tt
xreplica_diode2 replica_stack1 replica_gate replica_stack2 vss sg13_lv_nmos w=1.6u l=10u ng=1 $ middle of the stack
xreplica_diode3 replica_stack2 replica_gate vss vss sg13_lv_nmos w=1.6u l=10u ng=1 $ bottom of the stack
xsink1_top vgp1 replica_gate sink1_stack1 vss sg13_lv_nmos w=1.18u l=10u ng=1 $ 37.5 nA at nf = 0.6 V
xsink1_middle sink1_stack1 replica_gate sink1_stack2 vss sg13_lv_nmos w=1.18u l=10u ng=1 $ middle of the stack
xsink1_bottom sink1_stack2 replica_gate vss vss sg13_lv_nmos w=1.18u l=10u ng=1 $ bottom of the stack
xsink2_top vgp2 replica_gate sink2_stack1 vss sg13_lv_nmos w=1.18u l=10u ng=1 $ 37.5 nA at nf = 0.6 V
xsink2_middle sink2_stack1 replica_gate sink2_stack2 vss sg13_lv_nmos w=1.18u l=10u ng=1 $ middle of the stack
xsink2_bottom sink2_stack2 replica_gate vss vss sg13_lv_nmos w=1.18u l=10u ng=1 $ bottom of the stack
xsink3_top vgp3 replica_gate sink3_stack1 vss sg13_lv_nmos w=0.66u l=10u ng=1 $ 21.9 nA at nf = 0.6 V
xsink3_middle sink3_stack1 replica_gate sink3_stack2 vss sg13_lv_nmos w=0.66u l=10u ng=1 $ middle of the stack
xsink3_bottom sink3_stack2 replica_gate vss vss sg13_lv_nmos w=0.66u l=10u ng=1 $ bottom of the stack
xsinkb_top vgpb replica_gate sinkb_stack1 vss sg13_lv_nmos w=1.85u l=10u ng=1 $ 62.5 nA at nf = 0.6 V
xsinkb_middle sinkb_stack1 replica_gate sinkb_stack2 vss sg13_lv_nmos w=1.85u l=10u ng=1 $ middle of the stack
xsinkb_bottom sinkb_stack2 replica_gate vss vss sg13_lv_nmos w=1.85u l=10u ng=1 $ bottom of the stack

* Replica source level
* The follower carries what the replicas leave of 300 nA, about 140 nA, so that the replica
* sinks' drift with vgp moves V_SW0 by a few mV only. Its drain sits just below nf on an
* NMOS follower: with the drain on vss, its 150 um of gate edge tunnelled 170 pA into nf
* at ff_hot, a 0.27 mV offset once gm2 has to supply it.
xlevel_source replica_source core_gate vdd vdd sg13_lv_pmos w=30u l=1u ng=6 $ six core fingers, 300 nA
xlevel_follower follower_drain nf replica_source replica_source sg13_lv_pmos w=150u l=1u ng=15 $ V_SG 0.2 V at 1 nA/um, L 1u, table tt
xlevel_shift vdd nf follower_drain vss sg13_lv_nmos w=1u l=2u ng=1 $ V_GS 0.15 to 0.25 V at 70 to 110 nA, 1 um of gate edge
xlevel_drain1 follower_drain replica_gate level_drain1 vss sg13_lv_nmos w=5.6u l=10u ng=1 $ 175 nA and more, above the follower's current at every corner
xlevel_drain2 level_drain1 replica_gate level_drain2 vss sg13_lv_nmos w=5.6u l=10u ng=1 $ middle of the stack
xlevel_drain3 level_drain2 replica_gate vss vss sg13_lv_nmos w=5.6u l=10u ng=1 $ bottom of the stack

* Replicas of the pairs
xreplica1 vgp1 vgp1 replica_source nf sg13_lv_pmos w=20u l=10u ng=2 $ quarter of gm1's device, gm/ID 27 at V_SW 0.2 V
xreplica2 vgp2 vgp2 replica_source nf sg13_lv_pmos w=20u l=10u ng=2 $ quarter of gm2's device
xreplica3 vgp3 vgp3 replica_source nf sg13_lv_pmos w=20u l=10u ng=2 $ quarter of gm3's device at 21.9 nA
xreplicab vgpb vgpb replica_source nf sg13_lv_pmos w=20u l=10u ng=2 $ quarter of the buffer's device, 3.1 nA/um as the pair

* Gate net decoupling
* Use MIM, not MOS. A thin-oxide PMOS of 180 um2 with 1 V across it tunnels 7 nA at tt and
* 25 nA at ff_hot into the net, more than the 21.9 nA of the gm3 replica.
* Tie them to vss, since a capacitor to vdd lifts the gates, and with them every pair's
* common source, above the precharged wells during a 1 us supply ramp.
xdecap1 vgp1 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xdecap2 vgp2 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xdecap3 vgp3 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
xdecapb vgpb vss cap_cmim w=36.5u l=36.5u $ 2.0 pF

* Gate net hold at power-up
* Hold each vgp at vss until the core has settled, then
* let the replica charge it from below, so that no pair's source rises above V_SW0.
* Use two in series: at ff_hot one device alone leaks 1.6 nA, 7 % of the gm3 replica.
xhold1_top vgp1 hold hold1_stack vss sg13_lv_nmos w=0.15u l=10u ng=1 $ long, low leakage when off
xhold1_bottom hold1_stack hold vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack lowers the leakage further
xhold2_top vgp2 hold hold2_stack vss sg13_lv_nmos w=0.15u l=10u ng=1 $ long, low leakage when off
xhold2_bottom hold2_stack hold vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack lowers the leakage further
xhold3_top vgp3 hold hold3_stack vss sg13_lv_nmos w=0.15u l=10u ng=1 $ long, low leakage when off
xhold3_bottom hold3_stack hold vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack lowers the leakage further
xholdb_top vgpb hold holdb_stack vss sg13_lv_nmos w=0.15u l=10u ng=1 $ long, low leakage when off
xholdb_bottom holdb_stack hold vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack lowers the leakage further

* Supply level detector
* Eight long PMOS in series with their gates on vss outrun the sink above about 0.9 V.
xlevel_pull1 supply_ok vss level_stack1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ square law above V_T, spreads less than V_T
xlevel_pull2 level_stack1 vss level_stack2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull3 level_stack2 vss level_stack3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull4 level_stack3 vss level_stack4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull5 level_stack4 vss level_stack5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull6 level_stack5 vss level_stack6 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull7 level_stack6 vss level_stack7 vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ one of eight
xlevel_pull8 level_stack7 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ top of the stack
xlevel_sink1 supply_ok replica_gate level_tail1 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ 16 nA; 31 nA lost to the stack at ss, 85 C, 1.08 V and a high cutoff code
xlevel_sink2 level_tail1 replica_gate level_tail2 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ middle of the stack
xlevel_sink3 level_tail2 replica_gate vss vss sg13_lv_nmos w=0.5u l=10u ng=1 $ bottom of the stack
xlevel_inverter_p supply_low supply_ok vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ long against crowbar current
xlevel_inverter_n supply_low supply_ok vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ long against crowbar current

* First delay, release of the gate nets
* Both delay capacitors are MIM to vss. A MOS gate leaks as much as the few nA that charge
* it, and a capacitor to vdd lifted the delay nodes during a fast ramp.
xtimer1_copy timer1 core_gate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ one core finger, 50 nA
xtimer1_cap timer1 vss cap_cmim w=22u l=22u $ 0.73 pF, 6 us to the trip point
xtimer1_reset timer1 supply_low vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ clears the delay below the supply level
xdelay1_first_p delay1_first timer1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ long against crowbar current
xdelay1_first_n delay1_first timer1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ long against crowbar current
xdelay1_second_p delay1_second delay1_first vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long against crowbar current
xdelay1_second_n delay1_second delay1_first vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ long against crowbar current
xdelay1_third_p hold delay1_second vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ drives five small gates
xdelay1_third_n hold delay1_second vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ drives five small gates

* Second delay, settling of the gate nets
xtimer2_copy timer2 core_gate vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ core length, so it tracks the gate nets' charge, about 6 nA
xtimer2_cap timer2 vss cap_cmim w=30u l=30u $ 1.35 pF, 90 us to the trip point
xtimer2_reset timer2 hold vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ clears the delay while hold is high
xdelay2_first_p delay2_first timer2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 $ long, outweighs the NMOS leakage at low vdd
xdelay2_first_n delay2_first timer2 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long against crowbar current
xdelay2_second_p rdy delay2_first vdd vdd sg13_lv_pmos w=0.5u l=0.15u ng=1 $ drives the precharge inverter
xdelay2_second_n rdy delay2_first vss vss sg13_lv_nmos w=1u l=0.15u ng=1 $ wide, holds rdy down during the ramp

* wire load estimate
cw_core_gate core_gate vss 5f
cw_core_cascode core_cascode vss 3f
cw_core_sink_gate core_sink_gate vss 3f
cw_core_source core_source vss 5f
cw_main_cascode2 main_cascode2 vss 5f
cw_main_cascode1 main_cascode1 vss 5f
cw_main_gate main_gate vss 5f
cw_dac_cascode2 dac_cascode2 vss 2f
cw_dac_cascode1 dac_cascode1 vss 2f
cw_dac_gate dac_gate vss 2f
cw_replica_gate replica_gate vss 3f
cw_replica_source replica_source vss 5f
cw_follower_drain follower_drain vss 3f
cw_start start vss 2f
cw_hold hold vss 3f
cw_supply_ok supply_ok vss 2f
cw_timer1 timer1 vss 2f
cw_timer2 timer2 vss 2f

.ends heila_bias
