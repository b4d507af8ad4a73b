Design failures
===============

Each failure met while the blocks were brought up, with its cause and fix. Runs named
here are schematic runs of ``signoff sim`` or of a scratch deck, as stated.

DAC drivers
-----------

Common-mode blip of 30 to 40 mV at the weight-256 step
   A scratch deck with both arrays and both driver blocks stepped ``dac_down[8]`` and
   followed the top-plate common mode. The P side's fall came 40 to 65 ps after the N
   side's rise. Part of the skew was the extra inverter in the non-inverting path, part
   was the pre-driver, whose vdd-level input crosses the vref/2 threshold early when it
   rises and late when it falls. Both paths now leave a phase splitter (an inverter and
   an always-on transmission gate with a weak cross-coupled pair) through one stage,
   the pre-driver PMOS is 3.6 times its NMOS, and the final PMOS is 2.2 times its NMOS.
   The same deck then gave +13/-6 mV at tt, -12 mV at ss_1v08_m20 and +21 mV at
   ff_1v32_85. The ratio of PMOS to NMOS strength moves across corners, so the fast hot
   corner still sits at the limit.

``dac_cm`` missed at ff_1v32_85, first attempt
   The whole converter (``signoff sim signoff/ransca.toml converter``, schematic) gave
   13.3 mV at tt, 13.8 mV at ss_1v08_m20 and 20.19 mV at ff_1v32_85 against 20 mV. The
   worst point is the weight-256 step, 8 ns after the switch opens: the N side's PMOS
   rise leads at the fast corner (+20 mV) and lags at the slow one (-13.8 mV). The
   comparator's kickback adds a separate plateau of about +10 mV while it evaluates.
   The second attempt trims the final PMOS of weights 256 and 128 from 13 to 12.5 um and
   from 6.5 to 6.25 um, which moved the driver-only deck to +9.5/-8.6 mV at tt,
   -15.8 mV at ss_1v08_m20 and +17.5 mV at ff_1v32_85, centring the blip between the
   corners. A structural fix, such as a series resistor that makes both edges slower
   than their skew, has not been tried. The CI run at commit e10bebb then gave 13.0,
   17.1 and 16.8 mV at tt, ss_1v08_m20 and ff_1v32_85.

Outermost DC steps about 0.48 LSB off at tt
   In the CI run at commit e10bebb the steps at plus and minus 0.938 V converted one code
   toward mid scale, 0.976 LSB in the code-error metric against a limit of 1. The first
   suspect was a weight-256 step not settled when it is read, which would shorten the own
   LSB. The ``drivers`` bench showed that step within 0.012 LSB of its final value at the
   next comparison at tt and 0.010 LSB at ss_1v08_m20, so settling is not the cause.
   Reading the top plates before every decision of the failing conversion showed that
   every decision but one matched the sign of its residue. Decision 7 saw +0.48 LSB after
   a decision of 0 and gave 0 again, and the mirror step saw -0.47 LSB after a 1 and gave
   1. A two-conversion deck of the landed netlists repeated the miss, and swapping in one
   block at a time isolated the drivers. With vref-level splitters and stronger final
   PMOS the same residue, read 20 ps before the same edge, resolved correctly, while the
   comparator bench showed no memory (0.012 mV with a 14 mV preset of either sign). The
   comparator's common-mode kickback at the start of evaluation reaches the top plates
   through bottom plates held by PMOS to vref on one side and by NMOS to ground on the
   other. Unequal hold strength turns it into a differential dip of up to 0.34 LSB that
   grows with the code, so it looks like memory and like a gain error. The trim of the
   weight-256 and 128 PMOS from 13 to 12.5 um made the dip deeper, and the levels sat
   0.46 LSB from a transition, so the trim tipped them over. The final PMOS of weights 256
   and 128 are now 16 and 8 um, and the failing step of the extracted converter at tt
   went from 1.024 to 0.027 LSB.

Code error above the 0.5 LSB aim at the slow and fast corners
   The CI run of the extracted core at commit 84d66ea gave 0.686 LSB at ss_1v08_m20 and
   0.772 LSB at ff_1v32_85 against the project's aim of 0.5 LSB, and the errors grow
   evenly with the input. With the feedthrough replica in place of the MIM units the CI
   run of commit 9195fb7 gives 0.165, 0.691 and 0.835 LSB at tt, ss_1v08_m20 and
   ff_1v32_85, with the same even growth. The two attempts above (vref splitters with
   stronger final PMOS, then final PMOS of 16 and 8 um) did not reach the aim there. A
   four-conversion copy of the converter deck at ss_1v08_m20 showed the cause in part.
   The own LSB, read from the weight-256 step, is 0.043% larger at plus or minus 0.875 V
   held than at 0.058 V, and that alone moves the outer codes by 0.2 LSB against the
   metric. In that deck the held difference falls by about 0.5% of itself while the
   comparator evaluates and comes back in reset, and about 0.3 mV of it has not come
   back when weight 256 moves. A deck that drives the same core's controls from sources
   in place of the logic gave steps within 0.006% of each other at 0.84 and 0.06 V, so
   the level dependence comes with the logic-driven sequence. It has not been isolated
   further. The third attempt added a reset NMOS that empties the comparator's tail in
   reset, so that the input pair's gate charge starts each cycle from the same state. In
   a copy of the extracted comparator netlist the four-conversion deck gave 0.501 LSB
   against 0.533 LSB without it, and the own LSB still moved by 0.031%. It was not
   drawn, and ``code_error_aim`` in ``signoff/pending`` keeps the aim open.

Driver delay over its budget at the slow corner
   A scratch deck of both arrays and drivers measured 0.30 ns at tt and 0.45 ns at
   ss_1v08_m20 from the logic pin to the weight-256 bottom plate's 50% point, against
   the plan's 0.3 ns. The converter converts at ss_1v08_m20 with the logic delayed by the
   full 1.0 ns, so the settling share absorbs it. The ``drivers`` bench now measures it,
   and the settling margin run (``make margin``) measures what is left of the settling
   share.

Hold impedance of the bottom plates did not match
   A bottom plate held at VREF by its final PMOS and one held at ground by its final NMOS
   should present the same impedance, so that the comparator's common-mode kick stays
   common mode. A scratch copy of the ``drivers`` bench with an AC probe at 300 MHz, checked
   against ideal drivers of known resistance, read 174.65 against 135.06 ohm at weight 256
   at tt, a mismatch of +29.9%, +43.6% at ss_1v08_m20 and -14.1% at ff_1v32_85. The PMOS
   hold resistance spreads about 20% over the corners and the NMOS about 3%, so widths
   alone reach about 16.5% at best. Final PMOS of 0.25 um matched within 5.1% but lifted
   the common-mode figures to 20 to 60 mV, because their edges no longer track the NMOS. A
   series rppd resistor with larger devices matched within 6.7% but gave 19.67 mV of
   common mode at ff_1v32_85 and drew 27% more from VREF. The shared VREF path also moves
   with the kick, by 3.8% of the top-plate common mode at tt, which a single-plate figure
   does not see. ``drivers_hold_aim`` in ``signoff/pending`` keeps the item open.

Common-mode dip followed the supply
   The ``drivers`` bench (schematic, landed netlists) gave a dip of -17.2 mV at
   ss_1v08_m20 and +24.7 mV at the same process and temperature with 1.32 V, and
   +16.6 mV at ff_1v32_85 against -13.9 mV at 1.08 V. The phase splitter ran from vdd and
   the pre-drivers from vref, so the rising and the falling control crossed the
   pre-drivers' threshold at a share of their edge that moved with vdd, and the N side's
   PMOS rise moved against the P side's NMOS fall by about 60 ps. The splitter now runs
   from vref behind one level inverter common to both branches.

vref splitter as first drawn lagged on the PMOS side
   Moving the splitter to vref swapped its branches, so the rising true came from the
   inverter and the falling complement from the transmission gate. The PMOS move then
   lagged by 80 ps at every corner and the dip reached 26 to 33 mV, now with little
   spread. The inverter PMOS went from 1.5 to 3 um, the transmission gate from 0.6 and
   1.5 um to 0.4 and 1 um, and the final PMOS of weights 256 and 128 from 12.5 and
   6.25 um to 14 and 7 um. The ``drivers`` bench then gave dips of 9.2 to 16.0 mV over
   the three corners and the two supply crossings, at a cost of 0.14 ns of delay at
   ss_1v08_m20 (0.57 and 0.60 ns).

Common-mode dip of 16.3 mV at ff_1v32_85 on the extracted core
   The CI run on the extracted core gave 13.2, 10.9 and 16.3 mV at tt, ss_1v08_m20 and
   ff_1v32_85 against the aim of 15 mV. In every conversion the worst point was a dip of
   about 100 ps at the weight-256 step, or the weight-128 step at ss_1v08_m20. The
   ``drivers`` bench put the NMOS fall on one side 20 ps ahead of the PMOS rise on the
   other at ff_1v32_85 and 29 ps ahead at ss_1v08_m20, and the fall led at every corner
   and crossing. This third attempt weakens only the pre-driver PMOS of the vref halves of
   weights 256 and 128, which delays the fall alone. In the ``drivers`` bench at
   ff_1v32_85, 3.5 and 1.75 um for 4.5 and 2.25 um took the dip from 16.5 to 11.6 mV, and
   2.5 and 1.25 um to 2.9 mV. With 2.5 and 1.25 um no excursion of either sign passes
   10.8 mV at the three corners and the five crossings. The whole converter then gave 7.8,
   7.9 and 10.9 mV at tt, ss_1v08_m20 and ff_1v32_85 (``signoff sim signoff/ransca.toml
   converter``, extracted core), with code errors within 0.001 LSB of the CI run. The fall
   from the logic pin takes 0.61 ns at ss_1v08_m20, 13 ps longer than the rise.

Array superposition over its budget at two crossings
   ``make crossings`` gave -0.28 LSB at ss_1v32_m20 and -0.38 LSB at ss_1v08_85 against
   the 0.25 LSB budget of the ``drivers`` bench. A scratch copy of the bench that moves the
   input only after the last reading of conversion B gave -0.13 LSB at ss_1v08_85, and
   the bench itself -0.38 LSB beside it on the same netlists, so the 1.8 V input step
   inside the conversion brings -0.24 LSB. The extraction gives the switch's 4.2 fF of
   input feedthrough as a fixed capacitor, while the two cancelling array units follow the
   kit's MIM corner, 10% above typical with wcs passives and 10% below with bcs. That
   would leave the crossings with wcs passives over-cancelled, and the two with bcs
   passives give +0.02 and +0.19 LSB. With the four MIM units replaced by fixed 2.2 fF
   capacitors in a scratch copy, the bench gave -0.22, -0.16 and +0.01 LSB at ss_1v08_85,
   ss_bcs_1v08_m20 and ff_1v08_85, so the cancellation had to be wiring like the
   feedthrough itself. Each switch now carries a replica of its own source and drain
   wiring with no device beneath, which couples the other side's input (port ``vcross``)
   to ``vout`` by 4.29 fF against the 4.28 fF of its own input, and the MIM units are
   gone. The ``drivers`` bench at the five crossings then gave -0.036, +0.123, -0.131,
   -0.048 and +0.101 LSB at ss_1v32_m20, ff_1v08_85, ss_1v08_85, ss_bcs_1v08_m20 and
   ff_wcs_1v32_85 (``signoff sim bench/crossings.toml drivers``, comparator and switches
   extracted). The switch grew from 2916 to 3341 um², and its track SFDR stayed at
   98.3 dB at tt and 89.1 dB at ss_1v08_m20 (``signoff sim signoff/bootstrap_switch.toml
   track``, extracted switch).

Testbenches
-----------

Sign-off summary stopped on a stray brace
   The CI run of commit 84d66ea finished all three configurations and then stopped in
   ``scripts/signoff.tcl``, where an edit had left a closing brace ahead of an ``else``.
   ``info complete`` passed, because the braces still balanced. The brace is gone, and
   the summary part of the script ran on that run's logs to check the repair.

No operating point for the whole converter
   With the switches open, each top plate is held only by 1024 capacitors and a few
   junctions, and the boost capacitors float. Gmin and source stepping both failed, and
   the kit's SOA check printed the Newton iterates. The converter and track testbenches
   now ramp vdd and vref from zero in 2 ns and start from ``uic``, which is a power-up.

filesource parameters without defaults
   ngspice's filesource model stops with "has no default" unless every parameter is
   given, so the staircase model sets all of them.

Measures on expressions
   A ``.meas`` on ``v(a)-v(b)`` is read as a parameter expression and fails. Wrap such
   expressions in ``par('...')``.

Settling read while the comparator evaluated
   The first ``drivers`` bench read the weight-256 step's final value with the clock
   high, and reported 1.5 LSB of settling error at every corner. The comparator's
   kickback was in that reading. Every reading is now taken 20 ps before a rising edge,
   while the comparator is in reset, and the error at the next comparison is 0.010 to
   0.013 LSB.

Two runs compared on different netlists
   A short run of the outermost step gave a different held value and an LSB 0.45% larger
   than the full converter run at the same corner, because the switch and comparator
   netlists had changed in the working tree between the two starts. Comparisons now
   run on copies of the netlists taken at one moment.

``par()`` in a control-section ``meas``
   ``meas tran x find par('v(a)-v(b)')`` fails there with "no such vector". A ``let``
   vector of the difference serves.

Progress stops that fired at every step
   ``stop when time > t`` stays true once passed, so the run stopped at every later time
   point. The converter deck deletes each stop after it fires and sets the next.

A swept parameter needs its own deck
   ``signoff sim --at`` only sets a parameter that the deck itself names in braces, and
   a later ``.param`` of the same name wins over an earlier one. The settling-margin run
   therefore writes one copy of the converter deck for each logic delay.

Settling-margin run counted the tone's codes
   The first settling-margin record at ss_1v08_m20 found 4 of 20 codes changed already
   at a logic delay of 1.25 ns. All four were the tone's conversions. The logic also
   moves the sampling instant, so the tone samples another input at each delay. The run
   now compares the 16 DC codes only, and the tone row judges the tone conversions.

Comparator
----------

Latch state moved the offset
   The first cut drove the NOR latch straight from the StrongARM decision nodes. Early in
   evaluation both nodes rise to about half the supply, and a NOR input loads its node
   differently with its output high or low. The offset search gave -1.06 mV with the
   latch preset low and +1.06 mV with it preset high at ff_1v32_85 (nominal models).
   Two small inverters now sit between each decision node and the latch, and the same
   search gives plus or minus 0.012 mV, the search resolution. The decision time at
   ss_1v08_m20 fell from 1.49 to 1.42 ns.

Wider devices made the comparator slower
   A wider tail with wider NOR PMOS slowed the worst decision from 1.71 to 1.77 ns, and
   wider or shorter latch NMOS also slowed it. At 1.08 V and -20 C the latch NMOS conducts
   only late and until then adds capacitance. The cut uses 1 um by 0.2 um latch NMOS,
   0.3 um reset switches and 1 um NOR pull-downs, with which the 10 um tail paid off.

Extracted offset of 27 mV in the first drawing
   The first symmetric drawing gave +27 mV of systematic offset at ss_1v08_m20, and the
   search ended at a bound at tt and ff_1v32_85. One regeneration node's gate strap ran
   beside ``clk_b`` (1.6 fF against none) and carried 20% more wiring. The cross-coupled
   pairs are now interdigitated ABAB and mirrored with the sense slots, and the paired
   tracks are flanked by vdd.

Extraction slowed the decision from 1.34 to 2.3 ns
   About 13 fF of long gate straps and full-height jumpers sat on each regeneration
   node. The sense inverters and resets moved beside the pairs and the regeneration
   nodes took local tracks, which gave 2.2 ns at ss_1v08_m20.

clk_b coupled unevenly onto the regeneration nodes
   The extracted comparator still had 1.06 mV of offset at tt with no mismatch. The tail
   and the clock inverter stood beside the regen_b slot and coupled 0.26 fF of clk_b onto
   regen_b against 0.19 fF onto regen_a. Adding 0.07 fF to regen_a in a copy of the
   extracted netlist turned the offset to -1.01 mV, so the offset moves by about 30 mV
   for each femtofarad of imbalance. Both slots now stand at the right end of the cell.
   The couplings are 0.191 and 0.179 fF, and the offset is -0.55 mV at tt, -0.33 mV at
   ss_1v08_m20 and -0.70 mV at ff_1v32_85.

Offset near 1 LSB against the mismatch run of the converter
   ``make mc`` at ss_1v08_m20 missed the 1 LSB code and tone rows in three of eight
   samples, and five once the feedthrough replica changed the draws. Samples convert up
   to 2.8 LSB off in one direction at every step. The comparator's offset sigma of 1.93
   mV is about 1 LSB at the top plates, and the rows take it untrimmed. With about 0.7
   LSB of other error at that corner, all eight samples would pass with some confidence
   only near 0.25 mV. Schematic runs of the comparator bench (30 samples at ss_1v08_m20,
   mismatch on some devices only) split the offset into 1.94 mV from the input pair and
   0.83 mV from the cross-coupled pairs. Three attempts followed, on the schematic with
   the same draws.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Offset sigma
        - Worst decision
      * - none, pair 8 by 0.3 um
        - 1.99 mV
        - 1.34 ns
      * - pair 16 by 0.6 um, four times the area
        - 1.25 mV
        - 1.45 ns
      * - pair 32 by 0.3 um, four times the area by width
        - 1.13 mV
        - 1.19 ns
      * - pair 64 by 0.6 um and latch pairs of four times the area
        - 0.70 mV
        - 1.76 ns

   The pair's part falls as the square root of its area, while the latch pairs' part
   fell by only 0.73 for four times their area. Reaching 0.25 mV would take about 100
   times today's pair area, about 1.5 pF of gate on each 2.25 pF array side, and a latch
   part well under what sizing gave. One such sample decided in 2.42 ns on the schematic,
   and the drawing added 0.9 ns to the present design. None of the attempts was drawn,
   and ``mc_ss_1v08_m20`` in ``signoff/pending`` keeps the row open as out of reach
   without a trim.

Offset search step on the threshold
   In one 30-sample run a search step landed within about 0.1 uV of a sample's offset,
   the latch was still undecided at the end of the run, and the run failed. The bench now
   takes an undecided step as the offset.

Series second stage kept the window short at the fast corner
   The first cut of the double tail put each second-stage NMOS, driven by its drain, in
   series below its latch NMOS. The latch then starts when the drains reach about 0.75 V at
   every corner, while the first-stage current grows about 2.9 times from ss_1v08_m20 to
   ff_1v32_85, so the noise estimate's window went from 668 to 170 ps and the noise at
   ff_1v32_85 was 408 uV with a 24 um pair (scratch decks, nominal models). A long 1 by 1 um
   tail gave 1488 against 450 ps and a slow decision. NMOS gate capacitors on the drains
   lengthened every window alike. The second stage now holds the latch nodes at vdd
   through PMOS pull-ups driven by the drains, which let go near vdd less a PMOS threshold,
   a level that rises with the supply as the current does.

Latch pairs set the offset of the pull-up second stage
   With the pull-ups and a latch tail switched by the clock, the 30-sample run gave 5.2,
   6.0 and 5.8 mV of offset sigma at ss_1v08_m20, tt and ff_1v32_85 (schematic). A 10 mV
   shift on one latch NMOS gate moved the offset by 5.5 mV at tt, against 1.9 mV for a
   pull-up, so the latch took its decision before the drains had gained much. Pull-ups of
   6 um, latch NMOS of 1.5 by 0.75 um and a 0.5 by 1 um latch tail, which fights the
   pull-ups with little current, brought the shift to 3.1 mV at ff_1v32_85 and the
   offset sigma to 1.47, 1.90 and 2.47 mV.

Drawn latch nodes slowed the decision past 3 ns
   The first drawing put about 14 fF of wiring on each drain and each latch node and
   11.6 fF on the foot, and the 30 extracted samples at ss_1v08_m20 decided in 3.00 to
   3.14 ns against the 3.0 ns row. A second drawing with the foot switches on the axis
   and wider track spacing cut the foot to 6.9 fF and the drains to 11.2 fF but left the
   latch nodes at 13.4 to 13.9 fF, and gave 3.09 ns. A latch tail of 1 by 1 um in place of
   0.5 by 1 um regenerates the drawn nodes in time. A stronger first-stage tail made the
   decision slower, because the latch then took over before the drains had gained much.

Common-mode kick of 23 mV with the 24 um pair
   The ``kickback`` bench's common mode rose by 9.4, 15.2 and 22.7 mV during evaluation at
   ss_1v08_m20, tt and ff_1v32_85 on the first drawing (scratch deck on the extracted
   netlist), against 2.5, 4.6 and 7.7 mV for the first release's comparator. The converter
   at tt (schematic) gave 19.1 mV on the ``dac_cm`` row, which holds 20 mV. The tail swings
   from ground to about 1 V and the pair's channel forms at every evaluation, and the
   24 by 0.3 um pair carried three times the first release's gate area. A 16 by 0.2 um pair
   brought the rise to 11.6 mV at ff_1v32_85 but gave 354 uV of noise and 3.23 mV of offset
   there. MIM capacitors from the inputs to ``clk_b`` pulled the plates down at the clock
   edge, while the pair's kick grows over the window, so the excursion kept its size. The
   pair is now 20 by 0.2 um, and an NMOS gate capacitor on each drain lengthens the fast
   window, which brings the noise and the offset at ff_1v32_85 back under their rows.

Comparator power over its 40 uW budget
   Clocked at 130 MHz in every cycle, the extracted comparator draws 51.7 uW at tt with
   every decision alike and 61.1 uW with alternating decisions (scratch deck), against a
   budget of 40 uW. The latch tail conducts from the clock edge and fights the pull-ups
   until they let go, and the drains, the tail and their wiring charge to the supply at
   every decision. A 0.5 by 1 um latch tail gave 48 uW but 3.14 ns at ss_1v08_m20, the
   second drawing's shorter foot left the decision at 3.09 ns and was not kept, and a
   stronger first-stage tail gave 54 uW and a slower decision. ``comparator_power_aim``
   in ``signoff/pending`` keeps the budget open.

DC levels left their code centres with the new comparator
   The CI run of bb9ac05 gave 0.467 LSB on the ``conversion_typical`` row at tt, against
   0.165 before. The errors were odd in the input and repeated with the code position,
   and the levels at plus and minus 0.438 V sat 0.033 LSB from a transition, while the
   extracted comparator's own offset is 0.02 mV at tt. The new comparator loads the top
   plates differently, so the converter's own transfer moved and the levels, placed at
   the first release's code centres, no longer sat there. ``scripts/place_levels.tcl``
   placed them again from that run's tt conversions.

The noise scan read reset feedthrough as a first lobe
   At ff_1v32_85 the first tiles of the window scan, which began 50 ps before the clock's
   50% point, gave a sensitivity as high as the main lobe. A transient with a 1 mV pulse
   that ends while the inverted clock lets the drain resets go showed -0.32 mV kept on the
   drain difference, the pulse edge's feedthrough through the pair's gate-drain
   capacitance. The edge has no part in the pair's noise, and counting it lengthened the
   window. The scan now starts when the inverted clock has fallen to 10% of the supply.

Bootstrapped switch
-------------------

Ron variation of 13.6 ohm at ss_1v08_m20
   Body effect on a 30 um switch. The switch is now 40 um and the boost capacitor
   22 by 22 um, so VGS stays near 0.99 V at 1.08 V. The variation is 9.7 ohm.

Discharge cascode saw 1.9 V VDS as the switch closed
   The gate rose while the discharge device was still on. The boost now starts from a
   copy of ``sample`` delayed by one inverter.

Bottom plate pulled to -0.5 V at turn-on
   The bottom plate floated while the gate took charge from the boost capacitor, and
   three small devices saw 1.65 V of VGS at tt and ff_1v32_85. The bottom plate is now
   held by a NAND of ``sample`` and a copy delayed by two long-channel inverters, and the
   connect gate reaches the bottom plate through two series devices.

Ron measurement divided by zero
   The switch current is exactly zero outside the measurement window. The bench divides
   by 1 A there.

Track-mode SFDR near the limit
   A scratch track deck of two switches on 2.25 pF gave 65.7 to 68.3 dB over the three
   corners, against 65 dB. The third harmonic dominates and comes from the opening edge
   (113 dB while still tracking). Discharge widths from 1 to 8 um gave 64.3 to 67.0 dB at
   tt.

Isolated well alone gained 0.4 dB
   Putting the switch in an isolated p-well whose bulk follows the input moved the
   switch-alone SFDR at tt from 65.9 to 66.3 dB. The held error had a cubic term of
   about -8 mV/V^3 from the opening edge. A faster sample inverter (8 and 4 um for 2 and
   1 um) opens the switch evenly across the input range, a wider discharge device (8 um)
   and a smaller switch (24 um for 40 um) leave less charge at the edge, and the
   switch-alone bench then gave 79.5 dB or more on the schematic at every corner and
   crossing.

Gate cascode saw 1.63 to 1.67 V of VDS at each opening
   The discharge node fell before the gate did. The cascode is now 16 um wide, in its own
   isolated well with its bulk on its source.

Timestep too small at ss_1v32_m20
   The switch-alone bench stopped at a sample rising edge with a 2 ns largest step. A
   1 ns largest step runs, and against 0.2 ns it moved the SFDR by 0.1 dB or less.

Deep n-well ring too narrow for DRC
   The kit's deep n-well ring overlapped the deep n-well by 0.365 um against 0.62 um.
   The layout script widens it to 0.8 um.

Body shorted to gate in the first LVS
   A via meant for a 1 um device's strip landed on its gate bar.

Bulk fault not caught once the cascode widened
   A fault that moved the charge PMOS alone into a vdd well gave 66.45 dB at the worst
   corner after the cascode was widened. The planted fault ties the well that the charge
   and connect PMOS share to vdd, a single slip in the drawing, and fails at ff_1v32_85.

Input feedthrough of the drawn switch
   The extracted switch couples 4.2 fF from vin to vout through its interleaved source
   and drain wiring. In the extracted converter run at tt the staircase's return to zero
   during the last step's conversion took 0.9 LSB from the weight-16 step, the last step
   converted 2.1 LSB off, and the tone conversions 1.5 LSB. Two array units from each
   input to the other side's top plate cancelled the differential part at tt. They did
   not follow the wiring over the capacitance corners, and a drawn replica of the wiring
   has replaced them (see the DAC drivers section).

SAR logic
---------

vlnggen took Verilator's options as its own
   ``ngspice vlnggen --top-module ...`` stopped with "unrecognized option" and still
   exited with 0. The recipe calls ``ngspice -- vlnggen`` and tests that the library
   exists.

Library named ``.so``
   vlnggen names its output after the first ``.v`` argument, so with ``.sv`` sources the
   name stays empty. The recipe renames it.

Stale library after a failed build
   The recipe now removes the library before it builds.

Bridge lag of one time step
   An adc_bridge sees a crossing at the first time point past it, so the logic's output
   delay spreads from 1.051 to 1.071 ns with a 20 ps step. The spread only makes the
   logic slower.

``$isunknown`` on a concatenation in Icarus 13
   It returns 1 for known operands. Test ``(^{...}) === 1'bx`` or a single vector.

Reset check that never reset
   A first Icarus check released ``rst_n`` before any falling clock edge, so no edge
   reset the flops. A reset test must hold reset across at least one falling edge.

Logic power over twice its estimate
   The routed logic takes 517.5 uW at 130 MHz at the typical Liberty with the logic
   bench's activity (``make flow``), against the 170 to 240 uW of the design review. With
   every data activity set to zero it still takes 385 uW, so nearly all of it is the
   clock: about 7 uW at each of the 37 registers' clock pins and 126 uW in the tree. The
   platform lists its clock-gating cell as one not to use, so the code register, which
   loads once a conversion, is clocked every cycle. The specification's power row covers
   the transistor blocks only and holds, and the datasheet states the total.

Model
-----

Top-plate capacitance read 3 times too high
   The first charge-step deck integrated the drive source's current over a 0.1 V step.
   The spike of that step falls between a few time points, and the integral read
   6.88 pF where the weights gave about 2.3 pF. The deck now drives a 0.1 V ramp over
   2 ns and divides its steady current by the slope, which gives 2.29 pF on the same
   schematic netlists at tt.

Ramp with no time points at ff_1v32_85
   With a 1 ns largest step the ramp's current was averaged between breakpoints that
   held no time point, and the measure failed at ff_1v32_85 only. The deck now keeps a
   0.25 ns largest step, which costs under a second.

Comparator noise over its budget at tt and ff_1v32_85
   The ``.noise`` estimate is 480 uV rms at tt and 608 uV at ff_1v32_85 against the plan's
   0.40 mV, because the integration window there is 177 and 94 ps long against 598 ps at
   ss_1v08_m20. The model carries the estimate, and its SNDR stays above the 55 dB row
   at every corner (57.99 dB at ff_1v32_85), so no change to the comparator was made.

Testbenches, continued
----------------------

make sim failed on the agreement row
   Once the converter bench became a command that also runs the model, ``make sim``, which
   runs the plain converter deck under the bench name ``converter``, stopped with an
   error: signoff judged the ``model_agreement`` row on that bench, and the plain deck
   prints no ``model_error_lsb``. The figures of the run were complete. ``make sim`` now
   runs the deck under the bench name ``converter_sim``, as ``make mc`` already did.
