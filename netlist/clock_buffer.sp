* Clock buffer
* Junction areas follow the kit's single-finger layout: 0.34 um of diffusion beyond the gate.

* Inverter
.subckt clock_inverter in out vdd vss wn=0.5u wp=1.2u l=0.13u
xn out in vss vss sg13_lv_nmos w=wn l=l as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
xp out in vdd vdd sg13_lv_pmos w=wp l=l as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
.ends clock_inverter

* Clock, comparator gate, sample and range
* clk_comp is clk gated off by sample_logic. sample_logic moves only while clk is low,
* so the gate cannot glitch. range is sample delayed by about 0.3 ns, so the range halves
* leave the input only after the top plates are held.
.subckt clock_buffer clk sample_logic clk_logic clk_comp sample range vdd vss

* Buffer the clock pin
* first stage small, to load the 50 ohm pin lightly
xclk1 clk clk_b vdd vss clock_inverter wn=0.5u wp=1.2u
xclk2 clk_b clk_logic vdd vss clock_inverter wn=1u wp=2.5u

* Gate the comparator clock
* NOR of clk_b and sample_logic, then two stages sized for the comparator's clock pins
xgaten1 gated clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgaten2 gated sample_logic vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgatep1 stack clk_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgatep2 gated sample_logic stack vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcomp1 gated gated_b vdd vss clock_inverter wn=1u wp=2.5u
xcomp2 gated_b clk_comp vdd vss clock_inverter wn=3u wp=7.5u

* Drive the sampling switches
xsample1 sample_logic sample_b vdd vss clock_inverter wn=1u wp=2.5u
xsample2 sample_b sample vdd vss clock_inverter wn=4u wp=10u

* Delay sample into range
* long channels set the delay, about 0.3 ns at the typical corner
xrange1 sample range_d1 vdd vss clock_inverter wn=0.3u wp=0.75u l=0.5u
xrange2 range_d1 range_d2 vdd vss clock_inverter wn=0.3u wp=0.75u l=0.5u
xrange3 range_d2 range_d3 vdd vss clock_inverter wn=0.5u wp=1.2u
xrange4 range_d3 range vdd vss clock_inverter wn=1u wp=2.5u
.ends clock_buffer
