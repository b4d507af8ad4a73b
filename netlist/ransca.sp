* RANSCA converter top
* Wire loads between the blocks are estimates from the floorplan in the kit's cparasitic,
* which follows the capacitance corner. Decoupling is cap_cmim.

* Converter
.subckt ransca vinp vinn vref clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid vdd vss
xcore vinp vinn vref clk sample_logic clk_logic comp_p comp_n
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vdd vss ransca_core
xlogic clk_logic rst_n comp_p comp_n sample_logic
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sar_digital
.ends ransca

* Analog core
* Every block but the logic, with the logic's nets as ports, so that the track testbench
* can drive them.
.subckt ransca_core vinp vinn vref clk sample_logic clk_logic comp_p comp_n
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vdd vss

* Clock buffer
xclock clk sample_logic clk_logic clk_comp sample range vdd vss clock_buffer

* Sampling switches
* Each switch's vcross takes the other side's input. Its drawn replica couples that input
* to the top plate as strongly as the switch's own wiring couples its input, so an input
* that moves while the switches are open barely moves the held difference.
xswitchp vinp topp sample vdd vss vinn bootstrap_switch
xswitchn vinn topn sample vdd vss vinp bootstrap_switch

* Comparator
xcomparator topp topn clk_comp comp_p comp_n vdd vss comparator

* Arrays
xarrayp topp bp256r bp256g bp128r bp128g bp64r bp64g bp32r bp32g bp16r bp16g
+ bp8r bp8g bp4r bp4g bp2r bp2g bp1r bp1g vref vss cdac
xarrayn topn bn256r bn256g bn128r bn128g bn64r bn64g bn32r bn32g bn16r bn16g
+ bn8r bn8g bn4r bn4g bn2r bn2g bn1r bn1g vref vss cdac

* Drivers
* A decision of 1 (dac_down) takes the P side's vref half down and the N side's ground
* half up, so one register moves both tops by equal and opposite steps.
xdriversp down8 down7 down6 down5 down4 down3 down2 down1 down0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ bp256r bp256g bp128r bp128g bp64r bp64g bp32r bp32g bp16r bp16g
+ bp8r bp8g bp4r bp4g bp2r bp2g bp1r bp1g vinp range vref vdd vss dac_drivers
xdriversn up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ bn256r bn256g bn128r bn128g bn64r bn64g bn32r bn32g bn16r bn16g
+ bn8r bn8g bn4r bn4g bn2r bn2g bn1r bn1g vinn range vref vdd vss dac_drivers

* Decouple the supplies
* 20 pF on vref refills a weight-256 step (0.3 pC) with 15 mV of droop, and the
* 10 ohm source restores it with a 0.2 ns time constant.
xdecouplevref vref vss cap_cmim w=115u l=115u $ 20 pF, holds vref droop at a weight-256 step to about 15 mV
xdecouplevdd vdd vss cap_cmim w=115u l=115u $ 20 pF, local supply for the clock and driver edges

* Top plates
* Routing from the array to the switch and the comparator, about 10 fF a side. The wiring
* inside both drawn cells comes from their extraction.
xwiretopp topp vss cparasitic c=10f
xwiretopn topn vss cparasitic c=10f

* Clock and control wires
xwireclk clk_logic vss cparasitic c=10f
xwirecomp clk_comp vss cparasitic c=15f
xwiresample sample vss cparasitic c=20f
xwirerange range vss cparasitic c=15f
xwiresamplelogic sample_logic vss cparasitic c=5f
xwirecompp comp_p vss cparasitic c=5f
xwirecompn comp_n vss cparasitic c=5f

* DAC control wires, from the logic to both sides' drivers
xwired8 down8 vss cparasitic c=8f
xwired7 down7 vss cparasitic c=8f
xwired6 down6 vss cparasitic c=8f
xwired5 down5 vss cparasitic c=8f
xwired4 down4 vss cparasitic c=8f
xwired3 down3 vss cparasitic c=8f
xwired2 down2 vss cparasitic c=8f
xwired1 down1 vss cparasitic c=8f
xwired0 down0 vss cparasitic c=8f
xwireu8 up8 vss cparasitic c=8f
xwireu7 up7 vss cparasitic c=8f
xwireu6 up6 vss cparasitic c=8f
xwireu5 up5 vss cparasitic c=8f
xwireu4 up4 vss cparasitic c=8f
xwireu3 up3 vss cparasitic c=8f
xwireu2 up2 vss cparasitic c=8f
xwireu1 up1 vss cparasitic c=8f
xwireu0 up0 vss cparasitic c=8f

* Bottom-plate routing, from driver to array edge
xwirebp256r bp256r vss cparasitic c=10f
xwirebp256g bp256g vss cparasitic c=10f
xwirebp128r bp128r vss cparasitic c=6f
xwirebp128g bp128g vss cparasitic c=6f
xwirebp64r bp64r vss cparasitic c=4f
xwirebp64g bp64g vss cparasitic c=4f
xwirebp32r bp32r vss cparasitic c=3f
xwirebp32g bp32g vss cparasitic c=3f
xwirebn256r bn256r vss cparasitic c=10f
xwirebn256g bn256g vss cparasitic c=10f
xwirebn128r bn128r vss cparasitic c=6f
xwirebn128g bn128g vss cparasitic c=6f
xwirebn64r bn64r vss cparasitic c=4f
xwirebn64g bn64g vss cparasitic c=4f
xwirebn32r bn32r vss cparasitic c=3f
xwirebn32g bn32g vss cparasitic c=3f
.ends ransca_core
