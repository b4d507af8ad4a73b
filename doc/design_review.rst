Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and reported
the faults below, each with its failing case. A second reading of the plan added the
cases C1 and C2. After the first converter landed, a second review (R12 to R15) read the
revised plan with the landed netlists and benches, and a review of that converter's runs
gave the repairs D1 to D7. The mismatch and crossing runs added D8 and D9. A third
review (R16 to R25) read the plan as revised after the first release, and a reading of
that release's waveforms gave the comparator repairs D10 to D13. The plan carries every
fix, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The StrongARM resets both outputs low. A NAND latch then forces both outputs
       high and loses the decision at the edge where the logic reads it.
     - serious
     - NOR SR latch, which holds while both inputs are low.
     - ``comparator`` bench, decision timed with the latch preset to the other state.
   * - R2
     - Switch turn-off shifts the held value by 1.6 to 2.4 LSB at full scale, so a model
       that converts the ideal input misses the transistors by 2 codes.
     - serious
     - The model takes each side's held-against-input transfer from a DC sweep.
     - ``model_agreement`` row at every corner, from the converter bench, which also prints
       the agreement of a model without its held transfer. At tt the model gives every
       code of the transistors and the model without its front end misses by 3 codes.
   * - R3
     - The converter's own LSB differs from the nominal one, so a level placed 0.3
       nominal LSB from a transition can land on it.
     - minor
     - Levels are placed 0.3 own LSB from a transition at the typical corner.
     - ``conversion_typical`` and ``conversion`` rows, levels in ``tests/cases``.
   * - R4
     - Reset released on the registers' active edge lets some registers leave reset a
       cycle after others.
     - serious
     - Asynchronous assert, release through a two-flop synchroniser. Benches release
       on a rising edge and frame conversions from ``sample`` and ``valid``.
     - ``converter`` bench, and ``logic_reset``, the Icarus reset test, which releases
       reset on both clock edges and at times between them and counts every unknown
       output.
   * - R5
     - 0.5 ns from clock pin to register output cannot be met with rising-edge flops
       behind a clock inverter.
     - serious
     - The falling half period is split 1.0 ns logic, 0.3 ns drivers, 2.5 ns settling.
     - ``converter`` runs with the logic delayed by 1.0 ns (C1), and ``flow_setup``, whose
       SDC bounds the routed ``clk`` to ``dac_*`` and ``sample`` paths at 1.0 ns at the slow
       Liberty. The routed path takes 0.870 ns (``runs/flow.txt``).
   * - R6
     - The power row leaves out about 0.2 mW of 130 MHz logic.
     - serious
     - The row keeps the specification's definition. The flow reports the logic's power
       and the datasheet gives the total.
     - ``power`` row, and the flow bench's ``power_uw``, 517.5 uW at 130 MHz, which the
       datasheet adds to the total. The estimate of about 0.2 mW was low by more than
       twice.
   * - R7
     - With top-plate sampling alone the array reaches only about 1.0 Vpp a side.
     - serious
     - The two weight-32 halves of each side track their own input while the top plate
       tracks and return to rest afterwards.
     - ``conversion`` rows with steps at plus and minus 0.94 V, ``make sim`` tone with no
       code at 0 or 1023, and the ``sndr`` row at 2.0 Vpp.
   * - R8
     - Reading the common mode only at settled instants hides a 19 to 31 mV dip while
       the NMOS and PMOS drivers move.
     - serious
     - ``cm_error_mv`` follows the common mode continuously. One register drives both
       moves of a weight, both paths leave the phase splitter at once, and the last
       stages run from vref.
     - ``dac_cm`` row.
   * - R9
     - The switch's VGD reaches 1.65 V at the fast corner if the DAC returns to rest on
       the edge that closes the switch.
     - serious
     - The DAC returns to rest in state 1. Benches turn on the kit's SWSOA checks.
     - ``soa_warnings`` printed by ``converter`` and ``track``, the ``bootstrap`` bench's
       pairs over 1.6 V, and ``make crossings`` (``runs/crossings.txt``).
   * - R10
     - An offset search that ends at a bound gives a small sigma and passes.
     - minor
     - The comparator bench prints no figure and fails in that case.
     - ``comparator`` bench.
   * - R11
     - CI time rests on parallel runs and two converter runs a corner.
     - minor
     - signoff runs benches in parallel, and the CPU time of one converter deck is
       recorded in ``runs/``.
     - ``runs/`` records.
   * - C1
     - The co-simulated logic answers with bridge delays only, about 0.3 ns faster
       than routed logic, so a DAC that settles too slowly still converts correctly
       in simulation.
     - serious
     - The d_cosim model delays every output by 1.0 ns after its clock edge at every
       corner, the slow-corner budget for clock buffer, tree, register and output.
     - ``conversion_typical`` and ``conversion`` rows. ``make margin`` delays the logic
       further at ss_1v08_m20 until a code misses.
   * - C2
     - Coupling through the open switch moves the top plates while bits are decided
       on a moving input, and no row uses a moving input on the whole converter.
     - serious
     - After its 16 DC steps the converter deck converts four samples of a full-scale
       4.3 MHz tone, two of them 12.6 degrees from a zero crossing, and prints
       ``tone_error_lsb`` against the value held when the switches opened.
     - Project row ``tone_conversion`` (1 LSB, every corner, extracted switches).
   * - R12
     - Once the switch is drawn, every bench simulates its extracted netlist, so a bulk
       fault patched into the schematic alone is never simulated and is never caught.
     - serious
     - The fault puts the charge PMOS in a well tied to vdd in both the layout script and
       the netlist, so LVS still matches, and rebuilds the layout.
     - ``bootstrap_bulk`` fault of ``signoff/bootstrap_switch.toml``, which must fail
       ``track_sfdr``.
   * - R13
     - The switch-alone track SFDR was 65.7 to 68.3 dB over the corners, 0.7 dB over the
       row, and extraction slows the opening edge.
     - serious
     - The switch sits in an isolated p-well whose bulk follows the input while it
       tracks. The switch-alone bench must show 68 dB at every corner and crossing on the
       schematic and keep 3 dB over the row extracted.
     - ``track_sfdr`` of ``signoff/bootstrap_switch.toml`` (extracted) and ``make
       crossings`` (``switch_track`` at five crossings).
   * - R14
     - The plan's benches add up to 35 minutes or more on 8 cores, over the 30-minute aim.
     - minor
     - The agreement run is folded into the converter bench. XSPICE's own tightening of
       trtol is set back to ngspice's default after a side-by-side run, the track bench
       takes a 5 ns largest step, and the three configurations start together.
     - ``runs/ci_time.txt``, ``runs/xtrtol_tt.txt``, ``runs/comparator_step_ss.txt``. The
       comparator bench now takes a 10 ps step and 11 halvings, about half its CPU time.
       The model's block runs start beside each converter deck. The CI run of commit
       c83780f, with the model, logic and flow benches and all four faults, took 23.7
       minutes of wall time and 9,177 CPU-seconds on 8 cores, with seven cores for
       ``signoff/ransca.toml`` and one for each cell. The run of e644a8f took 29.9 minutes
       and 10,385 CPU-seconds with a ``make sim`` of two processes beside it.
       Earlier runs took from 24.5 to 30.8 minutes, as other work on the machine moved
       each deck's CPU time by up to 30%.
   * - R15
     - A fault in ``cdac.tcl`` rebuilt into ``build/`` never reaches the simulated
       ``netlist/cdac.sp``.
     - minor
     - The fault's build runs ``tclsh netlist/cdac.tcl``, which rewrites the simulated file
       in the copy.
     - ``fault_cdac_weight_swap`` of ``signoff/ransca.toml``, whose build runs the
       generator onto ``netlist/cdac.sp`` in the copy. The model's block runs then measure
       the swapped weights, and ``sndr`` falls to about 22 dB at every corner.
   * - D1
     - The outermost DC steps converted 0.48 LSB off at tt, within the 1 LSB row by 0.02.
     - serious
     - The comparator's common-mode kickback reached the top plates unevenly through
       bottom plates held by PMOS to vref and by NMOS to ground, so a differential dip
       grew with the code. The drivers' final PMOS are stronger and the splitters run from
       vref.
     - ``conversion`` rows on the extracted core in CI: 0.165 LSB at tt, 0.691 at
       ss_1v08_m20 and 0.835 at ff_1v32_85. The aim of 0.5 LSB holds at tt only, three
       attempts did not reach it at the other corners, and ``code_error_aim`` in
       ``signoff/pending`` keeps it open.
   * - D2
     - ``dac_cm`` had 3 mV of margin at ss_1v08_m20 and ff_1v32_85, and the dip moved by
       42 mV with the supply.
     - serious
     - Vref-level phase splitters, so the two moves of a weight no longer depend on vdd,
       and weaker pre-driver PMOS on the vref halves of weights 256 and 128, so that the
       NMOS fall on one side meets the PMOS rise on the other.
     - ``dac_cm`` row on the extracted core in CI: 7.8 mV at tt, 7.8 at ss_1v08_m20 and
       10.9 at ff_1v32_85. In ``make mc CORNER=ss_1v08_m20`` every sample stays within
       the 20 mV row, and sample 8 reaches 18.5 mV, over the aim of 15 mV.
       ``dac_cm_aim`` in ``signoff/pending`` keeps that sample open.
   * - D3
     - The weight-256 driver took 0.45 ns at ss_1v08_m20 against a 0.3 ns share.
     - minor
     - The margin that matters is measured on the whole converter with a later logic.
     - ``make margin CORNER=ss_1v08_m20`` (``runs/margin_ss_1v08_m20.txt``, extracted
       core). Every DC code stays as at 1.0 ns and both rows hold up to 2.0 ns, the last
       step, so the margin is at least 1.0 ns. The weight-256 driver takes 0.61 ns there,
       and at most 0.61 ns at the five crossings of ``make crossings``, so no crossing is
       slower than the corner that the margin run covers.
   * - D4
     - Track SFDR of the switch alone near the row (R13).
     - serious
     - Isolated-well switch, see R13.
     - As R13.
   * - D5
     - The kit's SOA messages showed VGB of 1.71 V on the main switch, 1.64 V on the
       bottom-input device and VDB of 1.64 V on the gate cascode.
     - serious
     - The switch devices sit in isolated wells that follow the input, and each
       remaining terminal pair over 1.6 V is listed with its reason in the datasheet.
     - ``bootstrap`` bench at the three corners, stress table in the datasheet.
   * - D6
     - The driver-delay and clock-buffer figures came from decks outside the project.
     - minor
     - ``bench/drivers.sp`` and ``bench/clock_buffer.sp``.
     - ``make blocks CORNER=...`` and ``make crossings``.
   * - D7
     - ``bench/converter.sp`` and ``bench/tone.sp`` repeated most of their lines.
     - minor
     - Both include ``bench/converter_core.sp``.
     - ``converter`` bench in CI, ``make sim``.
   * - D8
     - ``make crossings`` put the array superposition of the ``drivers`` bench at -0.28 LSB
       at ss_1v32_m20 and -0.38 LSB at ss_1v08_85, over the 0.25 LSB budget. The MIM units
       that cancelled the switch's extracted input feedthrough moved with the capacitance
       corner while the wiring did not.
     - serious
     - A drawn replica of the switch's input wiring couples the other side's input to the
       top plate, in place of the MIM units.
     - ``make crossings`` (``drivers`` at five crossings, ``runs/crossings.txt``).
   * - D9
     - ``make mc CORNER=ss_1v08_m20`` missed the code and tone rows in three of eight
       samples, and in five once the draws changed, with an untrimmed comparator offset of
       about 1 LSB.
     - serious
     - Three sizing attempts on the comparator showed the offset out of reach without a
       trim (design failures, comparator section).
     - ``runs/mc_ss_1v08_m20.txt``. ``mc_ss_1v08_m20`` in ``signoff/pending`` keeps the
       row open with its figures.

   * - D10
     - The comparator kicked charge back onto the floating top plates. At tt and full
       scale the held difference fell by 0.73% during evaluation and 0.16 mV of it was
       still missing 0.9 ns into reset, because the tail floated in reset. At -full scale
       decision 10 saw 0.51 mV of kick and the code came out 55 where the held value gives
       54.53.
     - serious
     - A double-tail comparator. The input pair drives only the gates of the second
       stage, and the tail and both drains are reset to ground at every decision, so no
       node keeps charge from the last one.
     - ``kickback`` bench and the ``comparator_kickback`` row of ``signoff/comparator.toml``
       at every corner: 0.00014 to 0.00283 mV, the worst at ff_1v32_85 (extracted, CI of
       f2daca8).
   * - D11
     - The offset sigma of the 30-sample run was 3.01 mV at tt and 5.57 mV at ff_1v32_85,
       and the noise estimate 480, 342 and 608 uV, because the switched tail shrank the
       integration window from 598 ps to 94 ps.
     - serious
     - A 2 by 0.25 um tail that saturates at the fast corner, a second stage whose pull-ups
       let go near vdd less a PMOS threshold, and an NMOS gate capacitor on each drain.
     - ``comparator_offset_corners`` (tt and ff_1v32_85, 30 samples) in
       ``signoff/comparator.toml`` and ``comparator_noise`` at every corner in
       ``signoff/ransca.toml``: 2.22 and 2.54 mV of offset sigma at tt and ff_1v32_85,
       and 242.0, 262.5 and 281.3 uV of noise at ss_1v08_m20, tt and ff_1v32_85
       (extracted, CI of f2daca8). The window moves by a factor of 1.97, from 779 ps at
       ss_1v08_m20 to 396 ps at ff_1v32_85 (``scripts/comparator_noise.tcl`` on the
       extracted comparator of bb9ac05).
   * - D12
     - Bottom plates held at VREF bounced 2.15 to 2.30 mV and those held at ground 1.68 to
       1.83 mV under the same kick, so the common-mode kick became a difference of about
       0.5 mV at full scale.
     - serious
     - Open. Three sizings of the final stages did not match the hold impedance without
       raising the common mode (design failures, DAC drivers), and ``drivers_hold_aim`` in
       ``signoff/pending`` keeps the item open.
     - A scratch copy of the ``drivers`` bench with an AC probe at 300 MHz, checked
       against ideal drivers of known resistance: +29.9%, +43.6% and -14.1% at tt,
       ss_1v08_m20 and ff_1v32_85 on the landed drivers. The committed bench does not
       print the figure yet.
   * - D13
     - ``clk_b`` coupled 4.3 fF onto ``latch_n`` against 0.03 fF onto ``latch_p``, and a
       dummy with source and drain on ``tail`` took the whole node's junction in the
       extracted netlist.
     - minor
     - The comparator is redrawn mirror-symmetric with ``clk_b`` on a track of its own, and
       each end dummy has its drain on vdd and its source on ``tail``.
     - The coupling table in the datasheet, from ``signoff extract``, and LVS in
       ``signoff/comparator.toml``.
   * - D14
     - The datasheet's stress statement held only for the ``bootstrap`` bench's opening at
       1.0 V input. Near 0 V, VGS of ``xpgate_late`` passes 1.6 V at fast high-supply
       corners.
     - minor
     - The datasheet states it.
     - None.

The second review also noted that the kit's Liberty puts the clock-to-output path of the
logic at 0.91 to 1.06 ns, which straddles the 1.0 ns that the co-simulated logic
assumes. The flow's SDC bounds that path at 1.0 ns at the slow corner, so a slower routed
logic fails ``flow_setup``, and ``make margin`` shows how much later the logic may
answer before a code changes. The flow is not built yet.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Case
     - Finding
     - Severity
     - Test or run that covers it
   * - R16
     - A 1 uA standby budget is spent by the clock input buffer alone.
     - serious
     - Not built yet. The power-down mode and its ``standby_ua`` rows are open.
   * - R17
     - Resting the DAC while stopped brings back R9's closing stress after a standby.
     - serious
     - Not built yet, with the power-down mode.
   * - R18
     - Clock gates and the clock buffer's share break the 1.0 ns bound.
     - serious
     - Not built yet. The logic has no clock gates, and ``flow_setup`` still bounds the
       path at 1.0 ns.
   * - R19
     - The new benches do not fit the CPU left in CI.
     - serious
     - ``runs/ci_time.txt``: the CI run of f2daca8, with the ``kickback`` bench and the
       comparator rows at tt and ff_1v32_85, took 9,810 CPU-seconds against 12,000 and
       28.4 minutes. ``logic_power`` and the standby are not built yet.
   * - R20
     - Raising ``idle`` at the code-load edge freezes ``valid`` or loses the last code.
     - serious
     - Not built yet, with the power-down mode.
   * - R21
     - The 59 dB claim did not follow from the plan's noise budget.
     - minor
     - ``sndr`` rows from the model at every corner: 60.46, 61.29 and 60.45 dB at tt,
       ss_1v08_m20 and ff_1v32_85 against the stretch of 58 dB (CI of f2daca8).
   * - R22
     - A 50 uW logic aim lies below the floor of a synchronous logic.
     - minor
     - Not built yet. The ``logic_power`` bench is open.
   * - R23
     - The clock-gate latch sees ``enable`` unsynchronised.
     - minor
     - Not built yet, with the power-down mode.
   * - R24
     - "At most two conversions to the first correct code" admits a wrong valid code.
     - minor
     - Not built yet. ``wake_codes_wrong`` is open.
   * - R25
     - Figures of the logic power and of CI did not add up.
     - minor
     - None, text of the plan.
