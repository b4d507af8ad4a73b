* Clock buffer
* Junction areas follow the kit's single-finger layout: 0.34 um of diffusion beyond the gate.

* Inverter
.subckt clock_inverter in out vdd vss wn=0.5u wp=1.2u l=0.13u
xn out in vss vss sg13_lv_nmos w=wn l=l as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)' $ width set by the instance
xp out in vdd vdd sg13_lv_pmos w=wp l=l as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)' $ width set by the instance
.ends clock_inverter

* Clock, comparator gate, sample and range
* clk_comp is clk gated off by sample_logic. sample_logic moves only while clk is low,
* so the gate cannot glitch. range is sample delayed by 0.35 to 0.55 ns, so the range halves
* leave the input only after the top plates are held.
.subckt clock_buffer clk sample_logic clk_logic clk_comp sample range vdd vss

* Buffer the clock pin
* first stage small, to load the 50 ohm pin lightly
xclk1 clk clk_b vdd vss clock_inverter wn=0.5u wp=1.2u $ small, loads the 50 ohm pin with about 3 fF
xclk2 clk_b clk_logic vdd vss clock_inverter wn=1u wp=2.5u $ drives the logic clock wire and the gate

* Gate the comparator clock
* NOR of clk_b and sample_logic, then two stages sized for the comparator's clock pins
xgaten1 gated clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR pull-down, minimum that meets 50 ps
xgaten2 gated sample_logic vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xgaten1
xgatep1 stack clk_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ series PMOS pair at 4.8 times the NMOS
xgatep2 gated sample_logic stack vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ matched to xgatep1
xcomp1 gated gated_b vdd vss clock_inverter wn=1u wp=2.5u $ taper of three toward the comparator clock
xcomp2 gated_b clk_comp vdd vss clock_inverter wn=3u wp=7.5u $ drives the comparator clock inverter and 15 fF of wire

* Drive the sampling switches
xsample1 sample_logic sample_b vdd vss clock_inverter wn=1u wp=2.5u $ taper of four toward the switches
xsample2 sample_b sample vdd vss clock_inverter wn=4u wp=10u $ drives both bootstrap switch inputs and 20 fF of wire

* Delay sample into range
* long channels set the delay, 0.41 ns at tt and 0.55 ns at ss_1v08_m20
xrange1 sample range_d1 vdd vss clock_inverter wn=0.3u wp=0.75u l=0.5u $ long channel for delay
xrange2 range_d1 range_d2 vdd vss clock_inverter wn=0.3u wp=0.75u l=0.5u $ long channel for delay
xrange3 range_d2 range_d3 vdd vss clock_inverter wn=0.5u wp=1.2u $ restores the edge
xrange4 range_d3 range vdd vss clock_inverter wn=1u wp=2.5u $ drives the four range gates and enables of both sides
.ends clock_buffer
