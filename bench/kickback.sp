Comparator kickback on the held array

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecouple vdd 0 cap_cmim w=20u l=20u

* Timing
* Three periods of sampling as in states 0 to 2, then ten evaluations as in states 3 to
* 12. The switch opens 0.3 ns after the falling clock edge that starts state 3.
.param period='100n/13'
.param open='3*period + 0.3n'
.param stop='13.5*period'

* Clock of the comparators, 50 ohm and 100 ps edges
* High from 3.5 periods on, as clk_comp is once sample has fallen.
vclock clock_source 0 pulse(0 {vdd} '3.5*period' 100p 100p 'period/2-100p' {period})

* Sampling switch control
vsample sample 0 pwl(0 {vdd} {open} {vdd} 'open+100p' 0)
vsample_b sample_b 0 pwl(0 0 {open} 0 'open+100p' {vdd})

* Held cases
* Each case is one comparator on its own pair of top plates, with its own supply and
* clock resistors. The plates are charged through real transmission gates from sources
* that stay at the held levels, so an open gate sees almost no voltage and leaks almost
* nothing. Cases: +0.94 V, +2 mV (one LSB) and -0.94 V differential at 0.5 V common mode.
.subckt held_case hold_p hold_n top_p top_n supply clock_source sample sample_b
rsupply supply vdd 1
rclock clock_source clk 50
xgate_pn hold_p sample top_p 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 100 ohm with the PMOS
xgate_pp hold_p sample_b top_p vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for a flat resistance
xgate_nn hold_n sample top_n 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xgate_pn
xgate_np hold_n sample_b top_n vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched to xgate_pp
xplate_p top_p 0 cap_cmim w=38.7u l=38.7u
xplate_n top_n 0 cap_cmim w=38.7u l=38.7u
xwire_p top_p 0 cparasitic c=10f
xwire_n top_n 0 cparasitic c=10f
xcomparator top_p top_n clk outp outn vdd 0 comparator
xload_p outp 0 cparasitic c=7f
xload_n outn 0 cparasitic c=7f
.ends held_case

* Array top plates
* 38.7 um square, about 2.25 pF like one side's 1024 units. The array's charge-step run
* gives 2.31 pF in all at tt, and the rest is the sampling switch, the comparator input
* and about 10 fF of wire, which each case has as a gate, the comparator and cparasitic.
vfull_p full_p 0 0.97
vfull_n full_n 0 0.03
vzero_p zero_p 0 0.501
vzero_n zero_n 0 0.499
vlow_p low_p 0 0.03
vlow_n low_n 0 0.97
xfull full_p full_n full_top_p full_top_n supply clock_source sample sample_b held_case
xzero zero_p zero_n zero_top_p zero_top_n supply clock_source sample sample_b held_case
xlow low_p low_n low_top_p low_top_n supply clock_source sample sample_b held_case

* Known kick
* A reference pair with no comparator takes a known charge between evaluations 5 and 6.
* A 10 mV step couples through 1/100 of a plate's area, so the held difference rises by
* 10 mV times the capacitor ratio, about 98 uV. Both capacitors follow the same corner.
* The measurement must read it with its sign, and nothing in the other intervals.
vreference_p reference_p 0 0.5
vreference_n reference_n 0 0.5
vinject inject_source 0 pwl(0 0 '8*period' 0 '8*period+100p' 10m)
xreference reference_p reference_n reference_top_p reference_top_n supply clock_source sample sample_b reference_case
rinject inject_source inject 50
xinject inject reference_top_p cap_cmim w=3.87u l=3.87u

.subckt reference_case hold_p hold_n top_p top_n supply clock_source sample sample_b
xgate_pn hold_p sample top_p 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as in held_case
xgate_pp hold_p sample_b top_p supply sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as in held_case
xgate_nn hold_n sample top_n 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as in held_case
xgate_np hold_n sample_b top_n supply sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as in held_case
xplate_p top_p 0 cap_cmim w=38.7u l=38.7u
xplate_n top_n 0 cap_cmim w=38.7u l=38.7u
xwire_p top_p 0 cparasitic c=10f
xwire_n top_n 0 cparasitic c=10f
.ends reference_case

* The kick is a few microvolts on plates near 1 V, so the time step and the tolerance
* are tightened here. With reltol 1e-4 the solver alone moved a floating plate by up to
* a tenth of a millivolt.
.options reltol=1e-5 vntol=1e-8
.tran 10p {stop} 0 20p

.control
set noaskquit
save xfull.clk full_top_p full_top_n zero_top_p zero_top_n low_top_p low_top_n
+ reference_top_p reference_top_n supply
run
rusage time

* Read the expected known kick
* ratio of the injection capacitor to the whole plate, each by the kit's area and
* perimeter terms, which follow the same corner factor
let area_inject = 3.87 * 3.87 * 1.5 + 4 * 3.87 * 0.04
let area_plate = 38.7 * 38.7 * 1.5 + 4 * 38.7 * 0.04
let expected_uv = 10e3 * area_inject / (area_inject + area_plate + 10 + 20)

* Find the evaluations
* Each evaluation starts where the comparator's clock crosses 10% of the supply rising.
let supply_level = v(supply)[0]
let start_level = 0.1 * supply_level
let evaluations = 10
let starts = vector(evaluations)
let failed = 0
let k = 0
while k < evaluations
  let edge_number = k + 1
  let found = -1
  meas tran found when v(xfull.clk)=$&start_level rise=$&edge_number
  if found <= 0
    echo "error: evaluation $&edge_number has no clock edge"
    let failed = 1
  end
  let starts[k] = found
  let k = k + 1
end

* Read each held difference and common mode
* one row a case: full, zero, low, reference
let cases = 4
let differences = vector(cases * evaluations)
let commons = vector(cases * evaluations)
let k = 0
while k < evaluations
  let at_time = starts[k]
  meas tran full_p find v(full_top_p) at=$&at_time
  meas tran full_n find v(full_top_n) at=$&at_time
  meas tran zero_p find v(zero_top_p) at=$&at_time
  meas tran zero_n find v(zero_top_n) at=$&at_time
  meas tran low_p find v(low_top_p) at=$&at_time
  meas tran low_n find v(low_top_n) at=$&at_time
  meas tran reference_p find v(reference_top_p) at=$&at_time
  meas tran reference_n find v(reference_top_n) at=$&at_time
  let differences[k] = full_p - full_n
  let differences[evaluations + k] = zero_p - zero_n
  let differences[2 * evaluations + k] = low_p - low_n
  let differences[3 * evaluations + k] = reference_p - reference_n
  let commons[k] = (full_p + full_n) / 2
  let commons[evaluations + k] = (zero_p + zero_n) / 2
  let commons[2 * evaluations + k] = (low_p + low_n) / 2
  let commons[3 * evaluations + k] = (reference_p + reference_n) / 2
  let k = k + 1
end

* Check the held levels
* A plate that never charged, or a case wired to the wrong sources, fails here.
if abs(differences[0] - 0.94) > 0.02 | abs(differences[evaluations] - 0.002) > 0.001 | abs(differences[2 * evaluations] + 0.94) > 0.02
  echo "error: a case does not hold its level before the first evaluation"
  let failed = 1
end

* Take the change over each interval
* The largest change of each case between two evaluations, in microvolts
* vector(n) counts from 0 to n - 1, so it is cleared first.
let worst_uv = 0 * vector(cases)
let worst_common_uv = 0 * vector(cases)
let reference_step_uv = 0
let reference_rest_uv = 0
let c = 0
while c < cases
  let k = 0
  while k < evaluations - 1
    let index = c * evaluations + k
    let change = 1e6 * (differences[index + 1] - differences[index])
    let change_common = 1e6 * (commons[index + 1] - commons[index])
    echo "case $&c interval $&k: difference $&change uV, common mode $&change_common uV"
    if c = 3 & k = 4
      let reference_step_uv = change
    else
      if abs(change) > worst_uv[c]
        let worst_uv[c] = abs(change)
      end
      if abs(change_common) > worst_common_uv[c]
        let worst_common_uv[c] = abs(change_common)
      end
    end
    let k = k + 1
  end
  let c = c + 1
end
let reference_rest_uv = worst_uv[3]

* Check the known kick
* The reference must read the injected step within 10% with its sign, and less than
* 5 uV in every other interval, or the bench fails.
echo "kick_reference_expected_uv = $&expected_uv"
echo "kick_reference_measured_uv = $&reference_step_uv"
echo "kick_reference_rest_uv = $&reference_rest_uv"
if abs(reference_step_uv - expected_uv) > 0.1 * expected_uv
  echo "error: the reference pair read $&reference_step_uv uV where $&expected_uv uV was injected"
  let failed = 1
end
if reference_rest_uv > 5
  echo "error: the reference pair moved by $&reference_rest_uv uV with nothing injected"
  let failed = 1
end

* Report
if failed
  echo "error: kickback bench failed, no figure printed"
  quit 1
end
let full_cases = vector(2)
let full_cases[0] = worst_uv[0]
let full_cases[1] = worst_uv[2]
let kick_full_mv = 1e-3 * vecmax(full_cases)
let kick_zero_mv = 1e-3 * worst_uv[1]
let kick_mv = 1e-3 * vecmax(worst_uv[0,2])
let kick_cm_mv = 1e-3 * vecmax(worst_common_uv[0,2])
echo "kick_full_mv = $&kick_full_mv"
echo "kick_zero_mv = $&kick_zero_mv"
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc

.end
