* Double-tail comparator
* Junction areas follow the drawn fingers: 0.34 um of diffusion at an outer contact,
* 0.38 um between two gates, a shared contact split between its devices.

.subckt comparator inp inn clk outp outn vdd vss

* Clock inverter
xclock_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the tail gate down at the rising edge
xclock_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ turns the tail off and the resets on within the low phase

* First stage
* The pair is PMOS because the 0.5 V common mode leaves an NMOS pair little overdrive when
* slow and cold. Its drains drive only the gates of the second stage, so the regenerating
* nodes never reach the input devices and their swing stays off the floating top plates.
* In reset the tail and both drains sit at ground, which gives every decision one start.
xtail tail clk_b vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ saturates at the fast corner, dropping 0.22 V, and drops 0.07 V when slow and cold (extracted)
xtail_reset tail clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the tail at ground in reset, so it keeps no charge from the last decision
xinput_a drain_a inp tail vdd sg13_lv_pmos w=20.04u l=0.2u ng=12 as=3.808p ad=3.808p ps=24.6u pd=24.6u $ width sets the noise near 0.3 mV, and the short gate keeps its channel charge, the common-mode kick, within the dac_cm budget
xinput_b drain_b inn tail vdd sg13_lv_pmos w=20.04u l=0.2u ng=12 as=3.808p ad=3.808p ps=24.6u pd=24.6u $ matched to xinput_a, interleaved with it in a common-centroid row
xdummy_left vdd vdd tail vdd sg13_lv_pmos w=1.67u l=0.2u as=0.317p ad=0.568p ps=2.05u pd=4.02u $ one input finger, so the end fingers have the same neighbours as the inner ones
xdummy_right vdd vdd tail vdd sg13_lv_pmos w=1.67u l=0.2u as=0.317p ad=0.568p ps=2.05u pd=4.02u $ as xdummy_left
xreset_drain_a drain_a clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, empties the drain within the low phase
xreset_drain_b drain_b clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to xreset_drain_a

* Drain capacitors
* Each gate capacitor inverts once its drain passes an NMOS threshold, which the drains
* pass early at the fast corner and late when slow and cold, so it lengthens the fast
* window most. Its source and drain both sit on vss, where the junction sees no voltage.
xcap_a vss drain_a vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ brings the fast corner's window and noise within those of the others
xcap_b vss drain_b vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xcap_a

* Second stage
* Each drain turns its pull-up off as it rises, and the latch below takes over from the
* side that lets go first. The pull-ups let go near vdd less a PMOS threshold, which rises
* with the supply as the first-stage current does, so the integration window stays within
* a factor of 2 over the corners.
xstage_a regen_a drain_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ wide, so the drains carry most of the decision and the latch pair's mismatch counts less
xstage_b regen_b drain_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ matched to xstage_a
xcross_na regen_a regen_b foot vss sg13_lv_nmos w=1.5u l=0.75u ng=2 as=0.51p ad=0.51p ps=4.36u pd=4.36u $ long for its area, because its mismatch carries the largest share of the offset at the fast corner
xcross_nb regen_b regen_a foot vss sg13_lv_nmos w=1.5u l=0.75u ng=2 as=0.51p ad=0.51p ps=4.36u pd=4.36u $ matched to xcross_na
xcross_pa regen_a regen_b vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ restores the losing node to vdd
xcross_pb regen_b regen_a vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ matched to xcross_pa
xlatch_tail foot clk vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so the latch fights the pull-ups with little current, and 1 um wide so that it regenerates the drawn latch nodes in time when slow and cold
xreset_foot foot clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the foot at vdd in reset, where it would otherwise drift below the latch nodes

* Sense inverters
* Both latch nodes sit at vdd in reset and one falls, so each inverter gives one set input.
xsense_an sense_a regen_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch node
xsense_ap sense_a regen_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a middle trip point
xsense_bn sense_b regen_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xsense_an
xsense_bp sense_b regen_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xsense_ap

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
