Held-value sweep for the model

* Template for scripts/model_blocks.tcl, which adds the corner's header and the cells
* netlist after this title and fills each placeholder. The core tracks one differential level
* a conversion with the logic's timing and the DAC at rest, and each top plate is read
* just before the first comparison would start.
.include "$ROOT/netlist/ransca.sp"

.param period='100n/13'

* Supplies through their source impedances
* Both ramp up from zero in 2 ns and the run starts from uic, because the floating top
* plates and boost capacitors give no operating point.
vvdd vdd_source 0 pwl(0 0 2n {vdd})
rvdd vdd_source vdd_pin 1
vvref vref_source 0 pwl(0 0 2n {vref})
rvref vref_source vref_pin 10

* Hold the clock pin low
* The comparator then stays in reset and loads the top plates as it does while tracking.
vclk clk_source 0 0
rclk clk_source clk 50

* Sample as the logic does
* High for 3 of 13 periods, 100 ps edges, one conversion each 13 periods.
vsample sample_logic 0 pulse(0 {vdd} 0 100p 100p '3*period-100p' '13*period')

* Hold the DAC at rest
vrest rest 0 0

* Levels
* Each level moves in the middle of a hold phase, so that the next sample tracks it.
vinputp levelp 0 pwl(@LEVELS_P@)
vinputn leveln 0 pwl(@LEVELS_N@)
rinputp levelp vinp 50
rinputn leveln vinn 50

* Switches, arrays, drivers and their loads
xcore vinp vinn vref_pin clk sample_logic clk_logic comp_p comp_n
+ rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest vdd_pin 0 ransca_core

* Run
* A 5 ns largest step lets the hold phases pass in few steps, as in the track bench.
.tran 50p @RUN_END@ 0 5n uic

.control
save v(xcore.topp) v(xcore.topn)
run
rusage time
@MEASURES@
.endc
.end
