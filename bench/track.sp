* Track-mode testbench
.include "$ROOT/netlist/ransca.sp"

* Turn on the kit's safe-operating checks
.param SWSOA=1
.param period='100n/13'
.param tone='111/256*10meg'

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
* High for 3 of 13 periods, 100 ps edges, opening at 10 MS/s.
vsample sample_logic 0 pulse(0 {vdd} 0 100p 100p '3*period-100p' '13*period')

* Hold the DAC at rest
vrest rest 0 0

* Full-scale tone, 2.0 Vpp differential at bin 111 of 256
vinputp tonep 0 sin(0.5 0.5 {tone})
vinputn tonen 0 sin(0.5 -0.5 {tone})
rinputp tonep vinp 50
rinputn tonen vinn 50

* Switches, arrays, drivers and their loads
xcore vinp vinn vref_pin clk sample_logic clk_logic comp_p comp_n
+ rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest vdd_pin 0 ransca_core

.options method=gear reltol=1e-4

* Run length and largest step
* A 5 ns largest step lets the hold phases pass in few steps. Against 0.5 ns it moved
* the SFDR at tt by 0.13 dB and halved the CPU time.
.param run_end='257*13*period+5n'
.csparam run_end={run_end}
.tran 50p {run_end} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
save v(sample_logic) v(xcore.topp) v(xcore.topn) v(vdd_pin)

* Run with progress
* Stop every microsecond of simulated time to print how far the run is.
let mark = 1u
stop when time > $&mark
run
let now = time[length(time) - 1]
while now > mark
  echo "progress: simulated $&now of $&run_end s"
  delete all
  let mark = mark + 1u
  stop when time > $&mark
  resume
  let now = time[length(time) - 1]
end
delete all
rusage time
let sample_logic = v(sample_logic)
let topp = v(xcore.topp)
let topn = v(xcore.topn)
let vdd_pin = v(vdd_pin)
wrdata track.data sample_logic topp topn vdd_pin
.endc
.end
