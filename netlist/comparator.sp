* StrongARM comparator
* Junction areas follow the drawn layout: 0.34 um of diffusion at an outer contact, 0.38 um
* between two gates of one diffusion, shared contacts split between their devices.

.subckt comparator inp inn clk outp outn vdd vss

* Invert the clock
xclock_n clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ pulls the tail gate down fast at the rising edge
xclock_p clk_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the four reset gates and the tail off within 0.1 ns

* Tail
xtail tail clk_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ keeps the tail near vdd, so the pair sees about 0.55 V of gate drive when slow and cold

* Input pair
* The pair is PMOS because the 0.5 V common mode leaves an NMOS pair almost no overdrive when slow and cold.
* It is drawn as a common-centroid quad of 2 um finger pairs (ABBA) with a dummy finger at each end.
xinput_a drain_a inp tail vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u $ area sets a 1.4 mV threshold sigma, long enough to damp the length draw
xinput_b drain_b inn tail vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u $ matched to xinput_a
xdummy_left tail vdd tail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ one input finger, so the outer fingers have the same neighbours as the inner ones
xdummy_right tail vdd tail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ as xdummy_left

* Regenerative latch
* Each cross-coupled pair is drawn as single fingers interdigitated ABAB on one axis.
xcross_pa regen_a regen_b drain_a vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ passes the drain charge on and pulls the winning side to vdd
xcross_pb regen_b regen_a drain_b vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ matched to xcross_pa
xcross_na regen_a regen_b vss vss sg13_lv_nmos w=1u l=0.2u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ narrow, it only loads the node until regeneration; 0.2 um trims its threshold draw
xcross_nb regen_b regen_a vss vss sg13_lv_nmos w=1u l=0.2u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ matched to xcross_na

* Reset while the clock is low
xreset_drain_a drain_a clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, only empties the node within the low phase
xreset_drain_b drain_b clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to xreset_drain_a
xreset_regen_a regen_a clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, only empties the node within the low phase
xreset_regen_b regen_b clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to xreset_regen_a

* Buffer the decision nodes
* Two inverters keep the latch off the decision nodes. A NOR input there loads its node
* by the latch state and gave up to 2 mV of hysteresis at the fast hot corner.
xsense_an sense_a_b regen_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest useful load on the decision node
xsense_ap sense_a_b regen_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load; the common-mode bump of about half the supply stays below its trip point
xsense_bn sense_b_b regen_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xsense_an
xsense_bp sense_b_b regen_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xsense_ap
xdrive_an sense_a sense_a_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the NOR inputs
xdrive_ap sense_a sense_a_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a fast rising set
xdrive_bn sense_b sense_b_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xdrive_an
xdrive_bp sense_b sense_b_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of xdrive_ap

* NOR set-reset latch
* sense_b high sets latch_p. Both sense nodes low hold the state through the reset phase.
xlatch_pn1 latch_p sense_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u $ pulls down against the series PMOS pair
xlatch_pn2 latch_p latch_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u $ as xlatch_pn1
xlatch_pp1 latch_p_stack sense_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ wide because two PMOS in series must pull up
xlatch_pp2 latch_p latch_n latch_p_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=2.38u pd=4.68u $ as xlatch_pp1
xlatch_nn1 latch_n sense_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u $ mirror of xlatch_pn1
xlatch_nn2 latch_n latch_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u $ mirror of xlatch_pn2
xlatch_np1 latch_n_stack sense_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ mirror of xlatch_pp1
xlatch_np2 latch_n latch_p latch_n_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=2.38u pd=4.68u $ mirror of xlatch_pp2

* Output buffers
* Each output inverts the opposite latch node, so one stage keeps the polarity.
xbuffer_pn outp latch_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input plus 5 fF of wire in about 50 ps
xbuffer_pp outp latch_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for equal edges
xbuffer_nn outn latch_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xbuffer_pn
xbuffer_np outn latch_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of xbuffer_pp

.ends comparator
