Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and reported
the faults below, each with its failing case. A second reading of the plan added the
cases C1 and C2. The plan carries every fix, and no limit of the specification was eased.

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
     - Not yet covered. The model and the ``model_agreement`` row are on the pending list.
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
     - ``converter`` bench. The Icarus reset test (``logic_reset``) is on the pending list.
   * - R5
     - 0.5 ns from clock pin to register output cannot be met with rising-edge flops
       behind a clock inverter.
     - serious
     - The falling half period is split 1.0 ns logic, 0.3 ns drivers, 2.5 ns settling.
     - ``converter`` runs with the logic delayed by 1.0 ns (C1). ``flow_setup`` is pending.
   * - R6
     - The power row leaves out about 0.2 mW of 130 MHz logic.
     - serious
     - The row keeps the specification's definition. The flow reports the logic's power
       and the datasheet gives the total.
     - ``power`` row. The flow's power report is pending.
   * - R7
     - With top-plate sampling alone the array reaches only about 1.0 Vpp a side.
     - serious
     - The two weight-32 halves of each side track their own input while the top plate
       tracks and return to rest afterwards.
     - ``conversion`` rows with steps at plus and minus 0.94 V, ``make sim`` tone with no
       code at 0 or 1023.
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
     - ``soa_warnings`` printed by ``converter`` and ``track``. Crossing runs are pending.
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
     - ``conversion_typical`` and ``conversion`` rows.
   * - C2
     - Coupling through the open switch moves the top plates while bits are decided
       on a moving input, and no row uses a moving input on the whole converter.
     - serious
     - A whole-converter tone whose codes are held against the value sampled at switch
       opening, to 1 LSB, with extracted switches.
     - Not yet covered. ``make sim`` runs the tone on the schematic, and the row is on
       the pending list until the switches are drawn.
