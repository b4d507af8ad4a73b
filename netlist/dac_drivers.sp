* DAC bottom-plate drivers
* Junction areas follow the kit's single-finger layout: 0.34 um of diffusion beyond the gate.

* Phase splitter
* Both outputs leave one vref-level edge through one stage each, an inverter for true and
* an always-on transmission gate for complement, and the weak cross-coupled pair pulls
* their crossings together. The whole splitter runs from vref, so its edges cross the
* pre-drivers' vref/2 threshold at the same share of their swing at every supply. A
* vdd-level splitter moved the two moves of a weight apart by the supply, which swung
* the common-mode dip from -17 to +25 mV between 1.08 and 1.32 V at the slow corner.
.subckt phase_splitter in true complement vref vss
* level inverter, common to both branches
xlevn level in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives both branches in about 40 ps; a vdd-level input turns its PMOS fully off
xlevp level in vref vref sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5 times the NMOS for equal edges
* inverting branch gives true
xinvn true level vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ falls only when a weight returns to rest
xinvp true level vref vref sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, because its rise starts the slower PMOS move of the weight
* pass branch gives complement
xpassn level vref complement vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow, so that the falling complement waits for the rising true
xpassp level vss complement vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 times the NMOS for flat resistance
* weak cross-coupled pair, a quarter of the branch strength
xkeep1n true complement vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a quarter of the branch, aligns crossings without slowing them
xkeep1p true complement vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a quarter of the branch PMOS
xkeep2n complement true vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to xkeep1n
xkeep2p complement true vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to xkeep1p
.ends phase_splitter

* Bottom-plate driver
* Both stages run from vref, so the final NMOS and PMOS each see vref of gate drive and
* their ratio holds across supply corners. A vdd-level input turns the pre-driver PMOS
* fully off, so no level shifter is needed.
.subckt bottom_driver in out vref vss wn=0.3u wp=0.65u pwn=0.3u pwp=1u
* pre-driver, PMOS strong because a vdd-level input crosses vref/2 early when rising
xpren pre in vss vss sg13_lv_nmos w=pwn l=0.13u as='pwn*0.34u' ad='pwn*0.34u' ps='2*(pwn+0.34u)' pd='2*(pwn+0.34u)' $ width set per weight by pwn
xprep pre in vref vref sg13_lv_pmos w=pwp l=0.13u as='pwp*0.34u' ad='pwp*0.34u' ps='2*(pwp+0.34u)' pd='2*(pwp+0.34u)' $ width set per weight by pwp
* final stage, PMOS about 2.7 times the NMOS for weights 256 and 128
* The comparator's common-mode kickback reaches the top plates through bottom plates held
* by PMOS to vref on one side and by NMOS to ground on the other, and the difference grows
* with the code. PMOS of 16 and 8 um hold their plates as firmly as the NMOS hold theirs,
* which kept the last decision of a full-scale step at tt. A weaker PMOS balanced the
* common-mode dip a little better.
xoutn out pre vss vss sg13_lv_nmos w=wn l=0.13u as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)' $ width set per weight by wn
xoutp out pre vref vref sg13_lv_pmos w=wp l=0.13u as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)' $ width set per weight by wp
.ends bottom_driver

* Three-state bottom-plate driver
* The output follows in while enable is high and floats while it is low, so the range
* halves can track the input through their transmission gate.
.subckt bottom_driver_tristate in out enable enable_b vref vss wn=1u wp=2.5u
* NAND pre-driver for the PMOS gate
xnandn1 pgate in mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair at twice the minimum for the final PMOS gate
xnandn2 mid enable vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matched to xnandn1
xnandp1 pgate in vref vref sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ turns the final PMOS off fast on disable
xnandp2 pgate enable vref vref sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matched to xnandp1
* NOR pre-driver for the NMOS gate
xnorn1 ngate in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns the final NMOS off fast on disable
xnorn2 ngate enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to xnorn1
xnorp1 ngate in stack vref sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pair, wide to match the NAND edge
xnorp2 stack enable_b vref vref sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to xnorp1
* final stage, inverting the NAND and NOR outputs back to in
xoutn out ngate vss vss sg13_lv_nmos w=wn l=0.13u as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)' $ width set per weight by wn
xoutp out pgate vref vref sg13_lv_pmos w=wp l=0.13u as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)' $ width set per weight by wp
.ends bottom_driver_tristate

* Range transmission gate
* It ties one range half to its input while range is high. 200 ohm against 70 fF
* settles far inside the tracking time.
.subckt range_gate vin out range range_b vdd vss
xgaten vin range out vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 200 ohm with the PMOS against a 70 fF half
xgatep vin range_b out vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 2.5 times the NMOS for flat resistance over 0 to 1 V
.ends range_gate

* Drivers of one side
* r<k> high takes the vref half of weight 2^k to ground; g<k> high takes the ground half
* to vref. The P side gets dac_down on r and dac_up on g, the N side the other way round.
.subckt dac_drivers r8 r7 r6 r5 r4 r3 r2 r1 r0 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ b256r b256g b128r b128g b64r b64g b32r b32g b16r b16g b8r b8g b4r b4g b2r b2g b1r b1g
+ vin range vref vdd vss

* Split every control
xsr8 r8 r8t r8c vref vss phase_splitter $ one splitter for each control input
xsr7 r7 r7t r7c vref vss phase_splitter $ one splitter for each control input
xsr6 r6 r6t r6c vref vss phase_splitter $ one splitter for each control input
xsr5 r5 r5t r5c vref vss phase_splitter $ one splitter for each control input
xsr4 r4 r4t r4c vref vss phase_splitter $ one splitter for each control input
xsr3 r3 r3t r3c vref vss phase_splitter $ one splitter for each control input
xsr2 r2 r2t r2c vref vss phase_splitter $ one splitter for each control input
xsr1 r1 r1t r1c vref vss phase_splitter $ one splitter for each control input
xsr0 r0 r0t r0c vref vss phase_splitter $ one splitter for each control input
xsg8 g8 g8t g8c vref vss phase_splitter $ one splitter for each control input
xsg7 g7 g7t g7c vref vss phase_splitter $ one splitter for each control input
xsg6 g6 g6t g6c vref vss phase_splitter $ one splitter for each control input
xsg5 g5 g5t g5c vref vss phase_splitter $ one splitter for each control input
xsg4 g4 g4t g4c vref vss phase_splitter $ one splitter for each control input
xsg3 g3 g3t g3c vref vss phase_splitter $ one splitter for each control input
xsg2 g2 g2t g2c vref vss phase_splitter $ one splitter for each control input
xsg1 g1 g1t g1c vref vss phase_splitter $ one splitter for each control input
xsg0 g0 g0t g0c vref vss phase_splitter $ one splitter for each control input

* Drive the vref halves from the complement
* Widths scale with the half's load down to weight 16, below which the minimum serves.
* A decision moves a vref half down through its final NMOS on one side and a ground half
* up through its final PMOS on the other. With equal pre-drivers the NMOS fall led by
* 15 to 40 ps at every corner and crossing, and the top-plate common mode dipped by 9 to
* 17 mV. The weaker pre-driver PMOS of weights 256 and 128 delay the fall by about 30 ps.
* From the logic pin, weight 256 reaches 50% after about 0.4 ns at tt and 0.6 ns at
* ss_1v08_m20, over the 0.3 ns budget. The settling margin run measures what is left.
xdr8 r8c b256r vref vss bottom_driver wn=6u wp=16u pwn=1.05u pwp=2.5u $ weight 256, 0.56 pF half, pre-driver PMOS weak so the NMOS fall waits for the other side's PMOS rise
xdr7 r7c b128r vref vss bottom_driver wn=3u wp=8u pwn=0.53u pwp=1.25u $ weight 128, weak pre-driver PMOS as for weight 256
xdr6 r6c b64r vref vss bottom_driver wn=1.5u wp=3.25u pwn=0.3u pwp=1u $ weight 64
xdr5 r5c b32r range_b range vref vss bottom_driver_tristate wn=1u wp=2.5u $ weight 32, three-state for the range tracking
xdr4 r4c b16r vref vss bottom_driver wn=0.5u wp=1.1u pwn=0.3u pwp=1u $ weight 16
xdr3 r3c b8r vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 8, minimum serves
xdr2 r2c b4r vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 4, minimum
xdr1 r1c b2r vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 2, minimum
xdr0 r0c b1r vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 1, minimum

* Drive the ground halves from the true output
xdg8 g8t b256g vref vss bottom_driver wn=6u wp=16u pwn=1.05u pwp=4.5u $ weight 256, 0.56 pF half
xdg7 g7t b128g vref vss bottom_driver wn=3u wp=8u pwn=0.53u pwp=2.25u $ weight 128
xdg6 g6t b64g vref vss bottom_driver wn=1.5u wp=3.25u pwn=0.3u pwp=1u $ weight 64
xdg5 g5t b32g range_b range vref vss bottom_driver_tristate wn=1u wp=2.5u $ weight 32, three-state for the range tracking
xdg4 g4t b16g vref vss bottom_driver wn=0.5u wp=1.1u pwn=0.3u pwp=1u $ weight 16
xdg3 g3t b8g vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 8, minimum serves
xdg2 g2t b4g vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 4, minimum
xdg1 g1t b2g vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 2, minimum
xdg0 g0t b1g vref vss bottom_driver wn=0.3u wp=0.65u pwn=0.3u pwp=1u $ weight 1, minimum

* Invert range for the gates
xrangen range_b range vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives eight gate pairs of one side
xrangep range_b range vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5 times the NMOS

* Track the input on the range halves
xgr vin b32r range range_b vdd vss range_gate
xgg vin b32g range range_b vdd vss range_gate
.ends dac_drivers
