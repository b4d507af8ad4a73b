Comparator offset and decision time

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecouple vdd 0 cap_cmim w=20u l=20u

* Inputs
* Each input is one 0.5 V source with a waveform that the search rewrites. It holds the
* preset level through the first clock cycle, then steps to the test level at 5.5 ns.
vcommon common 0 0.5
vinput_p source_p common pwl(0 -0.05 5.5n -0.05 5.6n 0 12n 0)
vinput_n source_n common pwl(0 0.05 5.5n 0.05 5.6n 0 12n 0)
rsource_p source_p inp 50
rsource_n source_n inn 50

* Array top plates
* 38.7 um square, about 2.25 pF like one side of the array
xplate_p inp 0 cap_cmim w=38.7u l=38.7u
xplate_n inn 0 cap_cmim w=38.7u l=38.7u

* Clock
* 130 MHz with 100 ps edges, rising at 0.5 ns (preset) and 8.192 ns (decision)
vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p 3.746n 7.692n)
rclock clock_source clk 50

* Comparator and loads
xcomparator inp inn clk outp outn vdd 0 comparator
xwire_p outp 0 cparasitic c=5f
xwire_n outn 0 cparasitic c=5f
xlogic_p outp 0 cparasitic c=2f
xlogic_n outn 0 cparasitic c=2f

.control
set noaskquit
save clk outp outn supply

* Search limits
* bound is 10 sigma of the 5 mV limit, preset is the opposite input of the first cycle
* Eleven halvings leave a 49 uV interval, so the offset is read within 25 uV.
let bound = 0.05
let preset = 0.1
let search_steps = 11
let lower = -bound
let upper = bound
let offset = 0
let delay_positive = -1
let delay_negative = -1
let failed = 0

* Run order
* run 0 and 1 test both bounds, runs 2 to 12 halve the interval, 13 and 14 time the decisions
let run = 0
let last_run = search_steps + 3
while run <= last_run

  * Choose test and preset levels
  if run = 0
    let test = -bound
    let expected = -1
  end
  if run = 1
    let test = bound
    let expected = 1
  end
  if run >= 2
    let test = (lower + upper) / 2
    let expected = 0
  end
  if run = search_steps + 2
    let test = offset + 1m
    let expected = 1
  end
  if run = search_steps + 3
    let test = offset - 1m
    let expected = -1
  end
  if expected >= 0
    let first = test - preset
  else
    let first = test + preset
  end

  * Write both input waveforms
  let wave = vector(8)
  let wave[2] = 5.5n
  let wave[4] = 5.6n
  let wave[6] = 12n
  let wave[1] = first / 2
  let wave[3] = first / 2
  let wave[5] = test / 2
  let wave[7] = test / 2
  alter @vinput_p[pwl] = wave
  let wave[1] = -first / 2
  let wave[3] = -first / 2
  let wave[5] = -test / 2
  let wave[7] = -test / 2
  alter @vinput_n[pwl] = wave

  * Simulate both clock cycles
  * The print step also caps the time step, since ngspice takes the smaller of it and a
  * fiftieth of the run. Against 5 ps, 10 ps moved no offset by more than 0.04 mV at
  * ss_1v08_m20 and 0.06 mV at ff_1v32_85, and 20 ps fast offsets by up to 0.23 mV.
  tran 10p 11.9n
  let supply_level = v(supply)[0]
  let high = 0.9 * supply_level
  let low = 0.1 * supply_level

  * Read the preset and the decision
  let preset_p = -1
  let preset_n = -1
  meas tran preset_p find v(outp) at=4.3n
  meas tran preset_n find v(outn) at=4.3n
  let last_index = length(time) - 1
  let final_p = v(outp)[last_index]
  let final_n = v(outn)[last_index]
  let decision = 0
  if final_p > high & final_n < low
    let decision = 1
  end
  if final_n > high & final_p < low
    let decision = -1
  end
  echo "run $&run: input $&test V, decision $&decision"

  * Check the levels of a timed decision
  if expected ne 0
    if decision ne expected
      echo "error: run $&run decided $&decision, expected $&expected"
      let failed = 1
    end
    if expected = 1 & (preset_n < high | preset_p > low)
      echo "error: run $&run did not preset the latch low"
      let failed = 1
    end
    if expected = -1 & (preset_p < high | preset_n > low)
      echo "error: run $&run did not preset the latch high"
      let failed = 1
    end
  end

  * Halve the search interval
  if run >= 2 & run < search_steps + 2
    if decision = 1
      let upper = test
    end
    if decision = -1
      let lower = test
    end
    * Take an undecided step as the offset
    * A step within a fraction of a microvolt of the offset can leave the latch undecided
    * at the end of the run. The input then sits on the threshold, so the search closes there.
    if decision = 0
      echo "note: run $&run left the latch undecided, the offset is taken at $&test V"
      let lower = test
      let upper = test
    end
    let offset = (lower + upper) / 2
  end

  * Time the decision from the clock pin
  * take the later of the two outputs, since the logic reads both
  if run >= search_steps + 2
    let half = supply_level / 2
    let clock_time = -1
    let rise_time = -1
    let fall_time = -1
    meas tran clock_time when v(clk)=$&half rise=2
    if expected = 1
      meas tran rise_time when v(outp)=$&half rise=1 from=6n
      meas tran fall_time when v(outn)=$&half fall=1 from=6n
    else
      meas tran rise_time when v(outn)=$&half rise=1 from=6n
      meas tran fall_time when v(outp)=$&half fall=1 from=6n
    end
    if clock_time < 0 | rise_time < 0 | fall_time < 0
      echo "error: run $&run has no output edge"
      let failed = 1
    end
    let delay = rise_time - clock_time
    if fall_time > rise_time
      let delay = fall_time - clock_time
    end
    if expected = 1
      let delay_positive = delay
    else
      let delay_negative = delay
    end
  end

  let run = run + 1
end

* Reject a search that ended at a bound
if offset > bound - 1m | offset < -bound + 1m
  echo "error: offset search ended at a bound"
  let failed = 1
end

* Report
if failed
  echo "error: comparator bench failed, no figure printed"
  quit 1
end
let offset_mv = offset * 1000
let decision_ns = delay_positive * 1e9
if delay_negative > delay_positive
  let decision_ns = delay_negative * 1e9
end
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
rusage time
.endc

.end
