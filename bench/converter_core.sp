* Converter testbench core
* Included by the converter and tone decks, which add their input and set run_end.
.include "$ROOT/netlist/ransca.sp"
.include "$ROOT/netlist/sar_digital.sp"

* Turn on the kit's safe-operating checks
.param SWSOA=1
.param period='100n/13'

* Logic delay after each clock edge
* The slow-corner budget for clock buffer, clock tree, register and output path. The
* settling-margin run defines it again after this file.
.param logic_delay=1.0n

* Supplies through their source impedances
* Both ramp up from zero in 2 ns and the run starts from uic, because the floating top
* plates and boost capacitors give no operating point.
vvdd vdd_source 0 pwl(0 0 2n {vdd})
rvdd vdd_source vdd_pin 1
vvref vref_source 0 pwl(0 0 2n {vref})
rvref vref_source vref_pin 10

* Clock, 130 MHz with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 'period/2-100p' {period})
rclk clk_source clk 50

* Release reset on the rising edge at 3 periods
vreset reset_source 0 pwl(0 0 '3*period' 0 '3*period+100p' {vdd})
rreset reset_source rst_n 50

* Input through its source impedance
rinputp stepp vinp 50
rinputn stepn vinn 50

* Converter
xdut vinp vinn vref_pin clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid vdd_pin 0 ransca

* Load the outputs
xloadvalid valid 0 cparasitic c=5f

.options method=gear reltol=1e-4
.csparam run_end={run_end}
.tran 100p {run_end} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.sample_logic) v(xdut.xcore.xswitchp.gate) v(xdut.xcore.topp) v(xdut.xcore.topn) v(valid)
+ v(stepp) v(stepn) v(vdd_pin) v(vref_pin) i(vvdd) i(vvref)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* Run with progress
* Stop every 100 ns of simulated time to print how far the run is. Each stop adds one time
* point and changes no tolerance.
let mark = 100n
stop when time > $&mark
run
let now = time[length(time) - 1]
while now > mark
  echo "progress: simulated $&now of $&run_end s"
  delete all
  let mark = mark + 100n
  stop when time > $&mark
  resume
  let now = time[length(time) - 1]
end
delete all
rusage all
let clk = v(clk)
let sample_logic = v(xdut.sample_logic)
let switch_gate = v(xdut.xcore.xswitchp.gate)
let topp = v(xdut.xcore.topp)
let topn = v(xdut.xcore.topn)
let valid = v(valid)
let input = v(stepp) - v(stepn)
let vdd_pin = v(vdd_pin)
let vdd_current = -i(vvdd)
let vref_pin = v(vref_pin)
let vref_current = -i(vvref)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
wrdata converter.data clk sample_logic switch_gate topp topn valid input vdd_pin vdd_current vref_pin vref_current
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
