* Switch-alone track testbench

* Turn on the kit's safe-operating checks
.param SWSOA=1
.param frame=100n
.param period='frame/13'
.param tone='111/256*10meg'

* Supply through its source impedance
* It ramps up from zero in 2 ns and the run starts from uic, because the floating top
* plates and boost capacitors give no operating point. The core's 20 pF decoupling is kept.
vvdd vdd_source 0 pwl(0 0 2n {vdd})
rvdd vdd_source vdd_pin 1
xdecouple vdd_pin 0 cap_cmim w=115u l=115u

* Sample as the logic does
* High for 3 of 13 periods with 100 ps edges, opening at 10 MS/s.
vsample sample_logic 0 pulse(0 {vdd} 0 100p 100p '3*period-100p' {frame})

* Drive sample as the clock buffer does
* Its last two inverters, with the 20 fF sample wire.
xfirst_n sample_b sample_logic 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_p sample_b sample_logic vdd_pin vdd_pin sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=6.68u pd=6.68u
xlast_n sample sample_b 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlast_p sample sample_b vdd_pin vdd_pin sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xwiresample sample 0 cparasitic c=20f

* Full-scale tone, 2.0 Vpp differential at bin 111 of 256
vinputp tonep 0 sin(0.5 0.5 {tone})
vinputn tonen 0 sin(0.5 -0.5 {tone})
rinputp tonep vinp 50
rinputn tonen vinn 50

* Switches under test
* Tie each switch's vcross to the other side's input, as the top level does.
xswitchp vinp topp sample vdd_pin 0 vinn bootstrap_switch
xswitchn vinn topn sample vdd_pin 0 vinp bootstrap_switch

* Array-equivalent loads
* 38.8 um square gives 2.26 pF, one array of 1026 units of 2.2 fF plus about 5 fF
* of comparator input gate in reset. The 15 fF is the top-plate wire.
xloadp topp 0 cap_cmim w=38.8u l=38.8u
xloadn topn 0 cap_cmim w=38.8u l=38.8u
xwiretopp topp 0 cparasitic c=15f
xwiretopn topn 0 cparasitic c=15f

* Let the step grow while the switches are open
* The 1 ns ceiling gave the same SFDR as a 0.2 ns one within 0.3 dB. A 2 ns ceiling
* stopped with a timestep too small at a rising edge of sample (ss_1v32_m20).
.options method=gear reltol=1e-4
.param run_end='257*frame+5n'
.csparam run_end={run_end}
.tran 50p {run_end} 0 1n uic

.control
set wr_singlescale
set wr_vecnames
save v(sample_logic) v(topp) v(topn) v(vdd_pin)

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
let topp = v(topp)
let topn = v(topn)
let vdd_pin = v(vdd_pin)
wrdata track.data sample_logic topp topn vdd_pin
.endc
.end
