* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout sample vdd vss

* Sample inverter
xinverter_p samplen sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the gate discharge device and the delay inverter within about 50 ps
xinverter_n samplen sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for a balanced edge

* Delayed sample
* Delay the start of the boost by one inverter, so that the gate discharge path is off before the gate rises.
* The connect gate then ties to the bottom plate only while both sample and its delayed copy are high.
xdelay_p sample_late samplen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one small gate only
xdelay_n sample_late samplen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the PMOS width

* Bottom plate hold
* Release the bottom plate about 200 ps after the boost starts, once the gate has risen and the input device
* holds the bottom plate. Released earlier, the floating bottom plate is pulled below ground as the gate charges.
xlate1_p late1 sample_late vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xlate1_n late1 sample_late vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xlate2_p sample_later late1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xlate2_n sample_later late1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xhold_p1 hold sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, sets hold on the first edge of sample
xhold_p2 hold sample_later vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the other pull-up
xhold_n1 hold sample hold_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter width
xhold_n2 hold_mid sample_later vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the other series device

* Main switch
xswitch vout gate vin vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ Ron 31 ohm at ss, 1.08 V, -20 C, so that the body effect moves it by less than 12 ohm

* Boost capacitor
xboost top bottom cap_cmim w=22u l=22u $ about 730 fF, ten times the gate node capacitance

* Charge in hold
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills the capacitor within the 77 ns hold phase
xbottom_reset bottom hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounds the bottom plate in hold, well inside the 77 ns hold phase

* Boost in track
xconnect gate pgate top top sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ lifts the gate node in about 0.3 ns
xbottom_input bottom gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ brings the bottom plate to vin in about 0.3 ns
xpgate_up pgate sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the connect device off in hold
xpgate_down pgate sample pgate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the connect gate on the first edge of sample when the switch opens
xpgate_late pgate_mid sample_late bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the boost back until the discharge path is off

* Gate discharge
* The cascode keeps VDS of the discharge device below vdd while the gate sits at vdd + vin.
xgate_cascode gate vdd discharge vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ with the device below, pulls the gate from 2.3 V to ground in about 100 ps
xgate_off discharge samplen vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same width as the cascode

.ends bootstrap_switch
