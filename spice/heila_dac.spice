* heila_dac offset trim current DAC, typed out by gen_heila_dac.py
.subckt heila_dac vdd vss os0 os1 os2 os3 os4 os5 ib trp trn

* Reference
* Give the unit five times the reference length and the reference 38 unit fingers, so a
* unit carries ib / 190 at the reference's current density.
xref ib ib vdd vdd sg13_lv_pmos w=11.4u l=10u ng=38 $ gm/ID 28 at 1.75 nA/um, L 10u, table tt

* Code inverters
xinvbarn0 osbar0 os0 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp0 osbar0 os0 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen0 ostrue0 osbar0 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep0 ostrue0 osbar0 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvbarn1 osbar1 os1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp1 osbar1 os1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen1 ostrue1 osbar1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep1 ostrue1 osbar1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvbarn2 osbar2 os2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp2 osbar2 os2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen2 ostrue2 osbar2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep2 ostrue2 osbar2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvbarn3 osbar3 os3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp3 osbar3 os3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen3 ostrue3 osbar3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep3 ostrue3 osbar3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvbarn4 osbar4 os4 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp4 osbar4 os4 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen4 ostrue4 osbar4 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep4 ostrue4 osbar4 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvbarn5 osbar5 os5 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvbarp5 osbar5 os5 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width
xinvtruen5 ostrue5 osbar5 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only
xinvtruep5 ostrue5 osbar5 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width

* Binary units
* Scale the switches with the bit as well, because at 85 C their junction and gate overlap
* leakage is a few pA per device and a fixed amount per bit bends the code at the carry.
* bit 0, 1 unit finger of 0.3u in a stack of 5, L 50u, 1 x ib / 190
xsource0_1 unit0 ib source0_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsource0_2 source0_1 ib source0_2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsource0_3 source0_2 ib source0_3 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsource0_4 source0_3 ib source0_4 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsource0_5 source0_4 ib vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xswitchp0 trp osbar0 unit0 vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn0 trn ostrue0 unit0 vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ one 0.3u finger per unit, so its leakage scales with the bit
* bit 1, 2 unit fingers of 0.3u in a stack of 5, L 50u, 2 x ib / 190
xsource1_1 unit1 ib source1_1 vdd sg13_lv_pmos w=0.6u l=10u ng=2
xsource1_2 source1_1 ib source1_2 vdd sg13_lv_pmos w=0.6u l=10u ng=2
xsource1_3 source1_2 ib source1_3 vdd sg13_lv_pmos w=0.6u l=10u ng=2
xsource1_4 source1_3 ib source1_4 vdd sg13_lv_pmos w=0.6u l=10u ng=2
xsource1_5 source1_4 ib vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2
xswitchp1 trp osbar1 unit1 vdd sg13_lv_pmos w=0.6u l=1u ng=2 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn1 trn ostrue1 unit1 vdd sg13_lv_pmos w=0.6u l=1u ng=2 $ one 0.3u finger per unit, so its leakage scales with the bit
* bit 2, 4 unit fingers of 0.3u in a stack of 5, L 50u, 4 x ib / 190
xsource2_1 unit2 ib source2_1 vdd sg13_lv_pmos w=1.2u l=10u ng=4
xsource2_2 source2_1 ib source2_2 vdd sg13_lv_pmos w=1.2u l=10u ng=4
xsource2_3 source2_2 ib source2_3 vdd sg13_lv_pmos w=1.2u l=10u ng=4
xsource2_4 source2_3 ib source2_4 vdd sg13_lv_pmos w=1.2u l=10u ng=4
xsource2_5 source2_4 ib vdd vdd sg13_lv_pmos w=1.2u l=10u ng=4
xswitchp2 trp osbar2 unit2 vdd sg13_lv_pmos w=1.2u l=1u ng=4 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn2 trn ostrue2 unit2 vdd sg13_lv_pmos w=1.2u l=1u ng=4 $ one 0.3u finger per unit, so its leakage scales with the bit
* bit 3, 8 unit fingers of 0.3u in a stack of 5, L 50u, 8 x ib / 190
xsource3_1 unit3 ib source3_1 vdd sg13_lv_pmos w=2.4u l=10u ng=8
xsource3_2 source3_1 ib source3_2 vdd sg13_lv_pmos w=2.4u l=10u ng=8
xsource3_3 source3_2 ib source3_3 vdd sg13_lv_pmos w=2.4u l=10u ng=8
xsource3_4 source3_3 ib source3_4 vdd sg13_lv_pmos w=2.4u l=10u ng=8
xsource3_5 source3_4 ib vdd vdd sg13_lv_pmos w=2.4u l=10u ng=8
xswitchp3 trp osbar3 unit3 vdd sg13_lv_pmos w=2.4u l=1u ng=8 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn3 trn ostrue3 unit3 vdd sg13_lv_pmos w=2.4u l=1u ng=8 $ one 0.3u finger per unit, so its leakage scales with the bit
* bit 4, 16 unit fingers of 0.3u in a stack of 5, L 50u, 16 x ib / 190
xsource4_1 unit4 ib source4_1 vdd sg13_lv_pmos w=4.8u l=10u ng=16
xsource4_2 source4_1 ib source4_2 vdd sg13_lv_pmos w=4.8u l=10u ng=16
xsource4_3 source4_2 ib source4_3 vdd sg13_lv_pmos w=4.8u l=10u ng=16
xsource4_4 source4_3 ib source4_4 vdd sg13_lv_pmos w=4.8u l=10u ng=16
xsource4_5 source4_4 ib vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16
xswitchp4 trp osbar4 unit4 vdd sg13_lv_pmos w=4.8u l=1u ng=16 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn4 trn ostrue4 unit4 vdd sg13_lv_pmos w=4.8u l=1u ng=16 $ one 0.3u finger per unit, so its leakage scales with the bit
* bit 5, 32 unit fingers of 0.3u in a stack of 5, L 50u, 32 x ib / 190
xsource5_1 unit5 ib source5_1 vdd sg13_lv_pmos w=9.6u l=10u ng=32
xsource5_2 source5_1 ib source5_2 vdd sg13_lv_pmos w=9.6u l=10u ng=32
xsource5_3 source5_2 ib source5_3 vdd sg13_lv_pmos w=9.6u l=10u ng=32
xsource5_4 source5_3 ib source5_4 vdd sg13_lv_pmos w=9.6u l=10u ng=32
xsource5_5 source5_4 ib vdd vdd sg13_lv_pmos w=9.6u l=10u ng=32
xswitchp5 trp osbar5 unit5 vdd sg13_lv_pmos w=9.6u l=1u ng=32 $ one 0.3u finger per unit, so its leakage scales with the bit
xswitchn5 trn ostrue5 unit5 vdd sg13_lv_pmos w=9.6u l=1u ng=32 $ one 0.3u finger per unit, so its leakage scales with the bit

* Fixed unit
* The off device on trp matches the leakage of an off switch in every bit.
* one unit finger of 0.3u in a stack of 5, L 50u, ib / 190
xsourcefixed1 unitfixed ib sourcefixed1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsourcefixed2 sourcefixed1 ib sourcefixed2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsourcefixed3 sourcefixed2 ib sourcefixed3 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsourcefixed4 sourcefixed3 ib sourcefixed4 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xsourcefixed5 sourcefixed4 ib vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xswitchfixedn trn vss unitfixed vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ same as a bit switch
xswitchfixedp trp vdd unitfixed vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ same as a bit switch, always off
.ends
