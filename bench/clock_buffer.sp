Clock buffer delays
.include "$ROOT/netlist/ransca.sp"

.param period='100n/13'
.param logic_delay=1.0n
.param edge='0.5*period + 50p + logic_delay'

* Supplies through their source impedances
vvdd vdd_source 0 pwl(0 0 2n {vdd})
rvdd vdd_source vdd_pin 1
vvref vref_source 0 pwl(0 0 2n {vref})
rvref vref_source vref_pin 10

* Clock, 130 MHz with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 'period/2-100p' {period})
rclk clk_source clk 50

* Mid-scale input
vinputp inputp 0 0.5
vinputn inputn 0 0.5
rinputp inputp vinp 50
rinputn inputn vinn 50

* Sample as the logic does, in states 0 to 2 from 3 periods
vsample sample_logic 0 pwl(0 0 '3*period+edge-50p' 0 '3*period+edge+50p' {vdd}
+ '6*period+edge-50p' {vdd} '6*period+edge+50p' 0)

* DAC at rest
vrest rest 0 0

* Load the logic pins as the logic's wires do
xwirecompp comp_p 0 cparasitic c=7f
xwirecompn comp_n 0 cparasitic c=7f

* Analog core, each clock buffer output on its real load
xcore vinp vinn vref_pin clk sample_logic clk_logic comp_p comp_n
+ rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest vdd_pin 0 ransca_core

.options method=gear reltol=1e-4
.tran 10p '9*period' uic

.control
save v(clk) v(sample_logic) v(vdd_pin) v(clk_logic) v(xcore.clk_comp) v(xcore.sample) v(xcore.range)
run
let p = 100n / 13
let vdd_level = v(vdd_pin)[length(time) - 1]
let half = vdd_level / 2

* Time the clock paths
* at the rising edge of decision 1, 7 periods in, when the comparator clock runs
let t_from = 6.7 * p
let t_clk = 0
let t_logic = 0
let t_comp = 0
meas tran t_clk when v(clk)=$&half rise=1 td=$&t_from
meas tran t_logic when v(clk_logic)=$&half rise=1 td=$&t_from
meas tran t_comp when v(xcore.clk_comp)=$&half rise=1 td=$&t_from
let clk_logic_ns = (t_logic - t_clk) * 1e9
let clk_comp_ns = (t_comp - t_clk) * 1e9
echo "clk_logic_ns = $&clk_logic_ns"
echo "clk_comp_ns = $&clk_comp_ns"

* Time sample and range at the opening
let t_open = 5 * p
let t_logic_fall = 0
let t_sample_fall = 0
let t_range_fall = 0
meas tran t_logic_fall when v(sample_logic)=$&half fall=1 td=$&t_open
meas tran t_sample_fall when v(xcore.sample)=$&half fall=1 td=$&t_open
meas tran t_range_fall when v(xcore.range)=$&half fall=1 td=$&t_open
let sample_ns = (t_sample_fall - t_logic_fall) * 1e9
let range_ns = (t_range_fall - t_sample_fall) * 1e9
echo "sample_ns = $&sample_ns"
echo "range_ns = $&range_ns"

* Check the comparator clock gate
* It must stay low while sample_logic is high, from 3 to 6 periods plus the logic delay.
let gate_window = (time ge 3.6 * p + 1.2n) and (time le 6.5 * p + 1.0n)
let gated_peak = vecmax(gate_window * v(xcore.clk_comp))
let gate_leak_mv = gated_peak * 1000
echo "gate_leak_mv = $&gate_leak_mv"
.endc
.end
