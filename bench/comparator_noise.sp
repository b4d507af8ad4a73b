Comparator noise estimate

* Template for scripts/comparator_noise.tcl, which fills in the corner's header and the
* cells netlist. The input-referred noise is an estimate from .noise at a held operating
* point, weighted over an integration window that the transients measure.
*
* The comparator is a double tail. Its first stage integrates the input onto drain_a and
* drain_b, which rise from ground, until the second stage pulls one of regen_a and regen_b
* down from vdd and regenerates. The estimate counts the noise that reaches the drain
* difference during that window. It leaves out the second stage's and the latch's own
* noise, the drains' kT/C from reset, the change of the pair's operating point across the
* window, and the 1/f noise below 1 kHz. The latch's noise is not divided by the whole
* first-stage gain: a 10 mV threshold shift on one latch NMOS moves the offset by 2.0 mV at
* ff_1v32_85 and 1.4 mV at tt (schematic).

.include @HEADER@
.include @NETLIST@

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecouple vdd 0 cap_cmim w=20u l=20u $ about 0.6 pF of local decoupling, as in the comparator bench

* Inputs
* The 50 ohm bench sources are noiseless. The array's sampled kT/C noise has its own budget
* line, and no such resistor faces the comparator while the converter decides.
vcommon common 0 0.5
rsource_p common plate_p 50 noisy=0
rsource_n common plate_n 50 noisy=0

* Array top plates
* 38.7 um square, about 2.25 pF like one side of the array
xplate_p plate_p 0 cap_cmim w=38.7u l=38.7u
xplate_n plate_n 0 cap_cmim w=38.7u l=38.7u

* Pin drive
* A source in series between each plate and its pin sets the pin difference exactly: the
* short pulses of the window scan, and the differential drive of the gain and noise runs.
vdrive_p inp plate_p dc 0 ac 0.5 pwl(0 0 1n 0)
vdrive_n inn plate_n dc 0 ac -0.5 pwl(0 0 1n 0)

* Clock
* The transients start in reset and rise at 0.3 ns with 100 ps edges. The DC value holds
* the clock high for the gain and noise runs, so the tail conducts there.
vclock clock_source 0 dc {vdd} pulse(0 {vdd} 0.3n 100p 100p 3.746n 7.692n)
rclock clock_source clk 50

* Comparator and loads
xcomparator inp inn clk outp outn vdd 0 comparator
xwire_p outp 0 cparasitic c=5f
xwire_n outn 0 cparasitic c=5f
xlogic_p outp 0 cparasitic c=2f
xlogic_n outn 0 cparasitic c=2f

* Integration bias
* A dynamic comparator has no DC point while it integrates. For the gain and noise runs a
* 1 GH inductor holds each drain and each latch node at its mean level over the window and
* leaves it free at every analysed frequency. Its series resistor is 1e15 ohm in the transients,
* which opens the hold there, and 1 ohm for the gain and noise runs.
vhold_drain hold_drain 0 0
vhold_regen hold_regen 0 0
rhold_drain_a xcomparator.drain_a hold_drain_a 1e15
lhold_drain_a hold_drain_a hold_drain 1e9
rhold_drain_b xcomparator.drain_b hold_drain_b 1e15
lhold_drain_b hold_drain_b hold_drain 1e9
rhold_regen_a xcomparator.regen_a hold_regen_a 1e15
lhold_regen_a hold_regen_a hold_regen 1e9
rhold_regen_b xcomparator.regen_b hold_regen_b 1e15
lhold_regen_b hold_regen_b hold_regen 1e9

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
save clk supply inp inn xcomparator.clk_b xcomparator.drain_a xcomparator.drain_b xcomparator.regen_a xcomparator.regen_b

* Scan settings
* tiles is the number of pulses across the scan, pulse is the differential pulse height.
* Every vector that outlives one analysis is made here, before the first analysis, because
* ngspice keeps those in the constants plot and drops the others with their plot.
let tiles = 24
let pulse = 1m
let edge = 1p
let clock_edge = -1
let release_time = -1
let release_mark = 0
let regen_time = -1
let supply_level = 0
let half = 0
let regen_mark = 0
let scan_start = 0
let step = 0
let observe = 0
let tran_stop = 0
let sign = 0
let reading_positive = 0
let reading = 0
let drain_level = vector(tiles)
let regen_level = vector(tiles)
let response = vector(tiles)
let wave = vector(12)
let tile = 0
let centre = 0
let start = 0
let shown = 0
let window = 0
let hold_drain_level = 0
let hold_regen_level = 0

* Run the baseline
* A plain decision at zero input times the clock edge and the fall of the latch nodes.
* Both latch nodes fall together at zero input, so their mean marks the second stage.
tran 1p 5n
let supply_level = v(supply)[0]
let half = supply_level / 2
let regen_mark = 0.7 * supply_level
let drain_mode = (v(xcomparator.drain_a) + v(xcomparator.drain_b)) / 2
let regen_mode = (v(xcomparator.regen_a) + v(xcomparator.regen_b)) / 2
meas tran clock_found when v(clk)=$&half rise=1
let release_mark = 0.1 * supply_level
meas tran release_found when v(xcomparator.clk_b)=$&release_mark fall=1
meas tran regen_found when regen_mode=$&regen_mark fall=1
let clock_edge = clock_found
let release_time = release_found
let regen_time = regen_found
if clock_edge < 0 | release_time <= clock_edge | regen_time <= release_time
  echo "error: the baseline transient shows no clock edge, no release of the resets or no fall of the latch nodes"
  quit 1
end

* Place the scan
* It starts when the inverted clock has fallen to 10% of the supply, where the drain resets
* have let go. A pulse edge while the drains are still held but letting go leaves its
* feedthrough on them, which at ff_1v32_85 read as a first lobe as high as the main one and
* has nothing to do with the pair's noise. The scan ends when the latch nodes have fallen to
* 70% of the supply, after the second stage has taken over. The decision is read 60 ps
* later, while the latch is still linear.
let scan_start = release_time
let step = (regen_time - scan_start) / tiles
let observe = regen_time + 60p
let tran_stop = observe + 10p
echo "noise_clock_edge = $&clock_edge"
echo "noise_scan_start = $&scan_start"
echo "noise_scan_step = $&step"
echo "noise_observe = $&observe"

* Read the node levels at each tile
while tile < tiles
  let centre = scan_start + (tile + 0.5) * step
  meas tran drain_found find drain_mode at=$&centre
  let drain_level[tile] = drain_found
  meas tran regen_found find regen_mode at=$&centre
  let regen_level[tile] = regen_found
  let tile = tile + 1
end

* Scan the window
* Each tile runs one differential pulse of each sign on the pins. Half the difference of
* their effects on the latch difference, read after the window, is the sensitivity to the
* input over that tile. A single sign read against the pulse-free baseline is not enough
* here: the time grid that the pulse edges force moved the latch difference by 3 mV at tt,
* as much as a late tile's own response, while two pulses of opposite sign share one grid.
let tile = 0
while tile < tiles
  let start = scan_start + tile * step
  let sign = 1
  let reading_positive = 0
  while sign > -2
    let wave[0] = 0
    let wave[1] = 0
    let wave[2] = start
    let wave[3] = 0
    let wave[4] = start + edge
    let wave[5] = sign * pulse / 2
    let wave[6] = start + step - edge
    let wave[7] = sign * pulse / 2
    let wave[8] = start + step
    let wave[9] = 0
    let wave[10] = tran_stop + 1n
    let wave[11] = 0
    alter @vdrive_p[pwl] = wave
    let wave[5] = -sign * pulse / 2
    let wave[7] = -sign * pulse / 2
    alter @vdrive_n[pwl] = wave
    tran 1p $&tran_stop
    let decision = v(xcomparator.regen_a) - v(xcomparator.regen_b)
    let reading = -1e3
    meas tran decision_found find decision at=$&observe
    let reading = decision_found
    if reading < -1e2
      echo "error: tile $&tile gave no decision reading"
      quit 1
    end
    if sign > 0
      let reading_positive = reading
    end
    let sign = sign - 2
  end
  let response[tile] = (reading_positive - reading) / (2 * pulse * (step - edge))
  let shown = response[tile]
  echo "noise_tile_$&tile = $&shown"
  let tile = tile + 1
end

* Reduce the scan
* The effective window is T = (sum h)^2 / sum h^2 times the step, which is T itself for a
* flat integrator and is what sets the white noise of an integrate-and-decide comparator.
let weight = response * response
let weight_sum = mean(weight) * tiles
let response_sum = mean(response) * tiles
if response_sum = 0
  echo "error: the window scan saw no response to the input"
  quit 1
end
let window = step * response_sum * response_sum / weight_sum
let peak = vecmax(abs(response))
let first_fraction = abs(response[0]) / peak
let last_fraction = abs(response[tiles - 1]) / peak
echo "noise_window = $&window"
echo "noise_first_fraction = $&first_fraction"
echo "noise_last_fraction = $&last_fraction"

* Hold the nodes at their weighted mean levels
let hold_drain_level = mean(weight * drain_level) * tiles / weight_sum
let hold_regen_level = mean(weight * regen_level) * tiles / weight_sum
echo "noise_hold_drain = $&hold_drain_level"
echo "noise_hold_regen = $&hold_regen_level"
alter vhold_drain dc = $&hold_drain_level
alter vhold_regen dc = $&hold_regen_level
alter rhold_drain_a = 1
alter rhold_drain_b = 1
alter rhold_regen_a = 1
alter rhold_regen_b = 1

* Run the gain and the noise
* The gain is taken from the pin difference to the integrating nodes' difference, so the
* source and plate do not enter it.
ac dec 50 1k 100G
let gain = mag((v(xcomparator.drain_a) - v(xcomparator.drain_b)) / (v(inp) - v(inn)))
wrdata comparator_noise_gain.txt gain

* Clear the save list
* A noise analysis saves nothing while the list names only node voltages.
delete all
noise v(xcomparator.drain_a, xcomparator.drain_b) vdrive_p dec 50 1k 100G
* Step back to the spectrum
* The noise run leaves its integrated plot current and numbers its plots after the
* transients, so the spectrum is reached by position, not by name.
setplot previous
wrdata comparator_noise_output.txt onoise_spectrum
echo "noise_runs_done = 1"
rusage time
.endc

.end
