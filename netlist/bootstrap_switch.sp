* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout sample vdd vss vcross $ the other side's input, coupled to vout by drawn wiring only

* Sample inverter
* The edge of samplen sets how fast the gate falls, and so how evenly the switch opens across the input range.
xinverter_p samplen sample vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ half this width cost 6 dB of SFDR at tt
xinverter_n samplen sample vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half the PMOS width for a balanced edge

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
* The switch sits in an isolated p-well (body) over the kit's deep n-well, which is tied to vdd.
* The body follows vin while tracking, so the threshold does not move with the input and the
* gate sees only the boost voltage against its bulk.
xswitch vout gate vin body sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ Ron 37 ohm at ss, 1.08 V, -20 C, and 40 um cost 3 dB of SFDR in opening-edge charge
xbody_track body gate vin body sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ties the body to vin, about 0.1 ns against the well's own capacitance

* Body in hold
* Ground the body only once the gate is down, through the delayed late1, so that the threshold
* does not move during the opening edge. This device sits in the substrate.
xbody_hold body late1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the body within 3 ns, before the first comparison

* Boost capacitor
xboost top bottom cap_cmim w=22u l=22u $ about 730 fF against roughly 100 fF on the gate node

* Charge in hold
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills the capacitor within the 77 ns hold phase
xbottom_reset bottom hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounds the bottom plate in hold, well inside the 77 ns hold phase

* Boost in track
xconnect gate pgate top top sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ lifts the gate node in about 0.3 ns
xbottom_input bottom gate vin body sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ brings the bottom plate to vin in about 0.3 ns, in the switch's well
xpgate_up pgate sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the connect device off in hold
xpgate_down pgate sample pgate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the connect gate on the first edge of sample when the switch opens
xpgate_late pgate_mid sample_late bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the boost back until the discharge path is off

* Gate discharge
* The cascode keeps VDS of the discharge device below vdd while the gate sits at vdd + vin.
* It has its own isolated p-well tied to its source, so its drain sees at most vin and a threshold against its bulk.
xgate_cascode gate vdd discharge discharge sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ twice the discharge device, so its drain stays within 1.6 V of its source while the gate falls
xgate_off discharge samplen vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ pulls the gate from 2.2 V to ground in about 100 ps, and twice this width gained only 2 dB

.ends bootstrap_switch
