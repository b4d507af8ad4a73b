DAC driver delay, settling and common mode
.include "$ROOT/netlist/ransca.sp"

* Turn on the kit's safe-operating checks
.param SWSOA=1
.param period='100n/13'

* Logic delay after each falling clock edge
* The co-simulated logic uses 1.0 ns. A falling edge of the clock pin crosses 50% at
* (k + 0.5) periods plus 50 ps.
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

* Input
* +0.9 V differential for conversions A and B, -0.9 V for C, changed in state 8 of B.
vinputp inputp 0 pwl(0 0.95 '27*period' 0.95 '27*period+100p' 0.05)
vinputn inputn 0 pwl(0 0.05 '27*period' 0.05 '27*period+100p' 0.95)
rinputp inputp vinp 50
rinputn inputn vinn 50

* Sample as the logic does
* High in states 0 to 2 of conversions A (from 5 periods), B (18) and C (31).
vsample sample_logic 0 pwl(0 0
+ '5*period+edge-50p' 0 '5*period+edge+50p' {vdd} '8*period+edge-50p' {vdd} '8*period+edge+50p' 0
+ '18*period+edge-50p' 0 '18*period+edge+50p' {vdd} '21*period+edge-50p' {vdd} '21*period+edge+50p' 0
+ '31*period+edge-50p' 0 '31*period+edge+50p' {vdd} '34*period+edge-50p' {vdd} '34*period+edge+50p' 0)

* Decisions
* A moves weight 256 alone (dac_down, at 9 periods) and holds it to the end of state 12,
* so that its settling can be read against a final value. B takes every weight down and
* C every weight up, each at the falling edge after its decision. Every weight returns to
* rest at the start of state 1 of the next conversion.
vdown8 down8 0 pwl(0 0 '9*period+edge-50p' 0 '9*period+edge+50p' {vdd} '19*period+edge-50p' {vdd} '19*period+edge+50p' 0
+ '22*period+edge-50p' 0 '22*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown7 down7 0 pwl(0 0 '23*period+edge-50p' 0 '23*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown6 down6 0 pwl(0 0 '24*period+edge-50p' 0 '24*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown5 down5 0 pwl(0 0 '25*period+edge-50p' 0 '25*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown4 down4 0 pwl(0 0 '26*period+edge-50p' 0 '26*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown3 down3 0 pwl(0 0 '27*period+edge-50p' 0 '27*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown2 down2 0 pwl(0 0 '28*period+edge-50p' 0 '28*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown1 down1 0 pwl(0 0 '29*period+edge-50p' 0 '29*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vdown0 down0 0 pwl(0 0 '30*period+edge-50p' 0 '30*period+edge+50p' {vdd} '32*period+edge-50p' {vdd} '32*period+edge+50p' 0)
vup8 up8 0 pwl(0 0 '35*period+edge-50p' 0 '35*period+edge+50p' {vdd})
vup7 up7 0 pwl(0 0 '36*period+edge-50p' 0 '36*period+edge+50p' {vdd})
vup6 up6 0 pwl(0 0 '37*period+edge-50p' 0 '37*period+edge+50p' {vdd})
vup5 up5 0 pwl(0 0 '38*period+edge-50p' 0 '38*period+edge+50p' {vdd})
vup4 up4 0 pwl(0 0 '39*period+edge-50p' 0 '39*period+edge+50p' {vdd})
vup3 up3 0 pwl(0 0 '40*period+edge-50p' 0 '40*period+edge+50p' {vdd})
vup2 up2 0 pwl(0 0 '41*period+edge-50p' 0 '41*period+edge+50p' {vdd})
vup1 up1 0 pwl(0 0 '42*period+edge-50p' 0 '42*period+edge+50p' {vdd})
vup0 up0 0 pwl(0 0 '43*period+edge-50p' 0 '43*period+edge+50p' {vdd})

* Load the logic pins as the logic's wires do
xwirecompp comp_p 0 cparasitic c=7f
xwirecompn comp_n 0 cparasitic c=7f

* Analog core
xcore vinp vinn vref_pin clk sample_logic clk_logic comp_p comp_n
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vdd_pin 0 ransca_core

.options method=gear reltol=1e-4
.tran 20p '44.5*period' uic

.control
save v(clk) v(down8) v(sample_logic) v(vdd_pin) v(vref_pin) v(xcore.xswitchp.gate)
+ v(xcore.topp) v(xcore.topn) v(xcore.bp256r) v(xcore.bn256g) v(xcore.range)
run

* Time marks
let p = 100n / 13
let vdd_level = v(vdd_pin)[length(time) - 1]
let vref_level = v(vref_pin)[length(time) - 1]
let half = vdd_level / 2
let ref_half = vref_level / 2
let diff = v(xcore.topp) - v(xcore.topn)
let common = (v(xcore.topp) + v(xcore.topn)) / 2

* Time the weight-256 drivers
* from the logic pin to the P side's falling and the N side's rising bottom plate, in B
let t_b = 21 * p
let t_c = 34 * p
let t_pin = 0
let t_fall = 0
let t_rise = 0
meas tran t_pin when v(down8)=$&half rise=1 td=$&t_b
meas tran t_fall when v(xcore.bp256r)=$&ref_half fall=1 td=$&t_b
meas tran t_rise when v(xcore.bn256g)=$&ref_half rise=1 td=$&t_b
let fall_ns = (t_fall - t_pin) * 1e9
let rise_ns = (t_rise - t_pin) * 1e9
echo "driver_fall_ns = $&fall_ns"
echo "driver_rise_ns = $&rise_ns"

* Read the weight-256 step of A
* 20 ps before each comparison, while the comparator is in reset, from the one before the
* step to the last one of the conversion
let read_index = 9
let reads = vector(10)
while read_index <= 18
  let t_probe = read_index * p + 50p - 20p
  let probe = 0
  meas tran probe find diff at=$&t_probe
  let reads[read_index - 9] = probe
  let read_index = read_index + 1
end
let before = reads[0]
let final = reads[9]
let lsb = abs(final - before) / 256
let settle_lsb = (reads[1] - final) / lsb
let settle2_lsb = (reads[2] - final) / lsb
let settle3_lsb = (reads[3] - final) / lsb
let step256_mv = 1000 * lsb * 256
echo "step256_mv = $&step256_mv"
echo "settle_lsb = $&settle_lsb"
echo "settle2_lsb = $&settle2_lsb"
echo "settle3_lsb = $&settle3_lsb"

* Compare every step of B with the weight-256 step of A
* Both start from the same held input. The sum of all nine weights is 511/256 of the
* weight-256 step on a linear array.
let t_held_b = 22 * p + 50p - 20p
let t_last_b = 31 * p + 50p - 20p
let held_b = 0
let last_b = 0
meas tran held_b find diff at=$&t_held_b
meas tran last_b find diff at=$&t_last_b
let held_match_lsb = (held_b - before) / lsb
let superposition_lsb = ((held_b - last_b) - 511 / 256 * (before - final)) / lsb
echo "held_match_lsb = $&held_match_lsb"
echo "superposition_lsb = $&superposition_lsb"

* Follow the common mode through B and C
* from 50 ps after the switch gate falls below a tenth of vdd to the end of state 12
let gate_low = 0.1 * vdd_level
let t_open_b = 0
let t_open_c = 0
meas tran t_open_b when v(xcore.xswitchp.gate)=$&gate_low fall=1 td=$&t_b
meas tran t_open_c when v(xcore.xswitchp.gate)=$&gate_low fall=1 td=$&t_c
let start_b = t_open_b + 50p
let start_c = t_open_c + 50p
let stop_b = 31.5 * p
let stop_c = 44.5 * p - 20p
let cm_b = 0
let cm_c = 0
meas tran cm_b find common at=$&start_b
meas tran cm_c find common at=$&start_c
let in_b = (time ge start_b) and (time le stop_b)
let in_c = (time ge start_c) and (time le stop_c)
let cm_high_mv = 1000 * vecmax(in_b * (common - cm_b))
let cm_low_mv = 1000 * vecmax(in_b * (cm_b - common))
let cm_high_c = 1000 * vecmax(in_c * (common - cm_c))
let cm_low_c = 1000 * vecmax(in_c * (cm_c - common))
if cm_high_c > cm_high_mv
  let cm_high_mv = cm_high_c
end
if cm_low_c > cm_low_mv
  let cm_low_mv = cm_low_c
end
echo "cm_high_mv = $&cm_high_mv"
echo "cm_low_mv = $&cm_low_mv"
rusage all
.endc
.end
