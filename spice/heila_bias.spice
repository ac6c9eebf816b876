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

* Trim resistor
* Switch widths halve as the segments double, so each R_on is 4 % of its segment and the
* shorted segments keep their binary weight. Segment i is 2^i x 2.76 kOhm x 1.041.
xsegment3 vdd trim3 vss rppd w=1u l=89.18u b=0 $ 22.98 kOhm
xsegment2 trim3 trim2 vss rppd w=1u l=44.45u b=0 $ 11.49 kOhm
xsegment1 trim2 trim1 vss rppd w=1u l=22.09u b=0 $ 5.74 kOhm
xsegment0 trim1 trim0 vss rppd w=1u l=10.93u b=0 $ 2.88 kOhm, 2.4 to 3.7 % of current per code
xfixed1 trim0 fixed1 vss rppd w=1u l=72.43u b=0 $ 18.68 kOhm, one of four
xfixed2 fixed1 fixed2 vss rppd w=1u l=72.43u b=0 $ 18.68 kOhm
xfixed3 fixed2 fixed3 vss rppd w=1u l=72.43u b=0 $ 18.68 kOhm
xfixed4 fixed3 core_source vss rppd w=1u l=72.43u b=0 $ 18.68 kOhm
* Put the switches at the vdd end, where V_SG is the whole supply.
xswitch3 vdd fc3_bar trim3 vdd sg13_lv_pmos w=2.5u l=0.15u ng=1 $ R_on 950 Ohm at tt
xswitch2 trim3 fc2_bar trim2 vdd sg13_lv_pmos w=5u l=0.15u ng=1 $ R_on 475 Ohm at tt
xswitch1 trim2 fc1_bar trim1 vdd sg13_lv_pmos w=10u l=0.15u ng=1 $ R_on 238 Ohm at tt
xswitch0 trim1 fc0_bar trim0 vdd sg13_lv_pmos w=20u l=0.15u ng=2 $ R_on 119 Ohm at tt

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
xlevel_sink1 supply_ok replica_gate level_tail1 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ 16 nA, low DIBL as a replica sink stack; 31 nA outran the PMOS stack at ss, 85 C, 1.08 V and a high cutoff code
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
