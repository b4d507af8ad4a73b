RANSCA datasheet
================

Design
------

RANSCA is a 10-bit, 10 MS/s differential SAR ADC on IHP SG13G2 for the baseband of a
low-IF receiver. It samples the input directly on the top plates of two 1024-unit
cap_cmim arrays through bootstrapped sg13_lv switches, decides each bit with a
PMOS-input double-tail comparator and a NOR SR latch, and switches the array from a
synchronous SAR register.

Each binary weight of an array is two equal halves. One half rests on the reference and
one on ground, so the array rests at an equivalent VREF/2. A decision moves one half of
the weight on each side, in opposite directions, so the top plates step by equal and
opposite amounts and the common mode stays where it was sampled. No Vcm buffer is
needed. The two weight-32 halves of each side track that side's input while the top
plate samples and return to rest after the switch opens. This attenuates the input by
(960 + cp)/(1024 + cp), where cp is the top-plate parasitic in units, and stretches the
range to about 2.09 Vpp, so the specified 2.0 Vpp full scale fits.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vinp``, ``vinn``
     - analog in
     - 0 to 1.0 V each, 0.5 V common mode, 2.0 Vpp differential full scale
   * - ``vref``
     - supply in
     - 1.0 V reference for the arrays and their drivers
   * - ``clk``
     - in
     - 130 MHz, 50% duty, 13 cycles a conversion
   * - ``rst_n``
     - in
     - active low, asserted asynchronously, released through a two-flop synchroniser
   * - ``code[9:0]``
     - out
     - offset binary, 512 just above a zero differential input
   * - ``valid``
     - out
     - high for one cycle when ``code`` is new
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, ground

Operation
---------

Every register changes on the falling edge of ``clk``, and the comparator decides while
``clk`` is high. The top-plate switches are on in states 0 to 2. The DAC keeps the last
conversion's levels in state 0 and returns to rest at the start of state 1, so that the
top plates are near 0.5 V when the switches close. The switches open at the falling edge
that starts state 3, and ``range``, a copy of ``sample`` delayed by 0.43 ns at tt and
0.58 ns at ss_1v08_m20, then returns the weight-32 halves to rest. Decision i (1 to 10)
is made in state i + 2 and moves weight 2^(9-i) at the following falling edge. The code and ``valid`` appear at the
falling edge that starts the next state 0.

The comparator clock is ``clk`` gated off by ``sample``. The logic's outputs are
delayed by 1.0 ns after its clock edge in simulation, which is the slow-corner budget
for clock buffer, clock tree, register and output. The plan gives the bottom-plate
drivers 0.3 ns after that and the array 2.5 ns to settle to a quarter LSB. From the
logic pin the weight-256 bottom plate reaches 50% after 0.44 ns, falling and rising, at
tt and after 0.61 ns (falling) and 0.60 ns (rising) at ss_1v08_m20, so the drivers
overrun their share. The step is still within 0.017 LSB of its final value at the next
comparison at tt and ss_1v08_m20, and within 0.069 LSB at ff_1v32_85.
With the logic delayed further at ss_1v08_m20 the extracted converter keeps every DC
code up to 2.0 ns, the last step of ``make margin``, so the settling share holds at
least 1.0 ns of margin (``runs/margin_ss_1v08_m20.txt``).

The phase splitters, pre-drivers and final stages of the drivers all run from vref, so
the two moves of a weight (an NMOS fall on one side, a PMOS rise on the other) keep
their timing at every supply. The pre-drivers of the vref halves of weights 256 and 128
have a weak PMOS, which holds the NMOS fall back by about 30 ps so that it meets the PMOS
rise. The top-plate common mode then moves by at most 7.6 mV in the ``drivers`` bench at
tt and ss_1v08_m20, 10.8 mV at ff_1v32_85 and 10.3 mV at the crossings. Those figures
predate the reworked comparator, whose larger kick raises them. The ``drivers`` bench on
commit f2daca8 (``signoff sim bench/crossings.toml drivers --schematic``, every block a
schematic) gave ``cm_high_mv`` of 12.64, 8.94 and 17.79 mV at tt, ss_1v08_m20 and
ff_1v32_85.

Each switch couples its input to its top plate by 4.28 fF of drawn wiring, so an input
that moves while the switches are open would move the held difference. Each switch also
carries a replica of that wiring with no device beneath, which couples the other side's
input (``vcross``) to the same top plate by 4.29 fF. Both figures come from the
extracted netlist of the switch (``make extract``, C only). Both are wiring, so the
cancellation follows the feedthrough over the capacitance corners.

The delays and dips in this section come from ``make blocks`` (the ``drivers`` and
``clock_buffer`` benches, comparator and switches extracted). The crossings are in
``runs/crossings.txt``.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``bootstrap_switch`` (drawn)
     - 24 um sg13_lv NMOS with a boosted gate, in an isolated p-well whose bulk follows
       the input while it tracks and is grounded while it holds, a 730 fF boost
       capacitor, a charge PMOS whose bulk is on the boosted node, a cascoded gate
       discharge and a replica of the input wiring that cancels the feedthrough
   * - ``comparator`` (drawn)
     - PMOS-input double tail: a 20 by 0.2 um pair in a common-centroid row with end
       dummies on a 2 by 0.25 um tail, NMOS gate capacitors on the drains, a second stage
       of drain-driven pull-ups over a cross-coupled latch, sense inverters, NOR SR latch,
       output buffers
   * - ``cdac``
     - 1024 unit cap_cmim of 1.16 by 1.16 um (about 2.2 fF), each its own instance,
       written by ``netlist/cdac.tcl``
   * - ``dac_drivers``
     - per half a phase splitter, a pre-driver and a final stage, all from vref,
       three-state drivers and transmission gates for the weight-32 halves
   * - ``clock_buffer``
     - clock input buffer, comparator clock gate, ``sample`` driver and ``range`` delay
   * - ``sar_logic``
     - synchronous SAR register in SystemVerilog, co-simulated through d_cosim

Results
-------

The comparator and the two bootstrapped switches are drawn, and every bench of the whole
converter simulates them as extracted from their layouts (C only). The arrays, drivers
and clock buffer are schematic netlists with estimated wire loads, and the SAR logic is
co-simulated through d_cosim. The real-number model takes its parameters from block runs
on the same netlists at the same corner. The rows below come from the CI run of ``make
test`` at commit f2daca8, which ran ``signoff run`` on all three configurations and gave
SIGNOFF PASS on each, with all four planted faults caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_1v08_m20
     - ff_1v32_85
     - Netlist
   * - ``conversion_typical``, code error on 16 DC steps
     - 1 LSB at tt
     - 0.019 LSB
     -
     -
     - extracted core
   * - ``conversion``, code error on 16 DC steps
     - 1 LSB
     - 0.019 LSB
     - 0.532 LSB
     - 0.441 LSB
     - extracted core
   * - ``tone_conversion``, code error on 4 tone conversions
     - 1 LSB
     - 0.472 LSB
     - 0.524 LSB
     - 0.560 LSB
     - extracted core
   * - ``dac_cm``, top-plate common mode
     - 20 mV
     - 11.2 mV
     - 9.4 mV
     - 15.2 mV
     - extracted core
   * - ``power``, transistor blocks and reference charge
     - 250 uW at tt
     - 101.5 uW
     - 89.4 uW
     - 119.0 uW
     - extracted core
   * - ``track_sfdr``, analog core with the DAC at rest
     - 65 dB
     - 94.6 dB
     - 78.4 dB
     - 89.6 dB
     - extracted core
   * - ``track_sfdr``, both switches alone
     - 65 dB
     - 98.3 dB
     - 89.1 dB
     - 89.4 dB
     - extracted switch
   * - ``comparator_decision``, worst of 30 samples
     - 3.0 ns at ss_1v08_m20
     -
     - 2.650 ns
     -
     - extracted comparator
   * - ``comparator_offset``, sigma of 30 samples
     - 5 mV at ss_1v08_m20 (stretch 3 mV)
     -
     - 2.052 mV
     -
     - extracted comparator
   * - ``sndr``, model, 1024 points at bin 441
     - 55 dB (stretch 58 dB)
     - 60.46 dB
     - 61.29 dB
     - 60.45 dB
     - model
   * - ``model_agreement``, model against transistors on 16 DC steps
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and extracted core
   * - ``logic_bench``, failures of the self-checking bench
     - 0
     - 0
     -
     -
     - RTL with the model
   * - ``logic_reset``, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - ``flow_routing``, routed violations
     - 0
     - 0
     -
     -
     - routed logic
   * - ``flow_setup``, worst setup slack, slow Liberty, 5% derate
     - 0 ns
     - 0.130 ns
     -
     -
     - routed logic
   * - ``flow_hold``, worst hold slack, fast Liberty, 5% derate
     - 0 ns
     - 0.120 ns
     -
     -
     - routed logic

Power is a row at tt only. The other two corners are shown for reference, from the
converter runs of ``signoff sim signoff/ransca.toml converter`` at those corners on the
same design before the levels were placed again.

.. image:: comparator_offset.png
   :alt: comparator offset histogram at ss_1v08_m20

The histogram shows the 30 fixed-seed samples of the extracted comparator at ss_1v08_m20
(``make comparator-record``, ``runs/comparator_ss_1v08_m20.txt``): sigma 2.052 mV, worst
decision 2.650 ns.

Comparator
~~~~~~~~~~

The comparator is a double tail. While ``clk`` is low, the tail and both first-stage
drains sit at ground and the latch nodes and the foot at vdd. When ``clk`` rises, the
2 by 0.25 um tail lets current into the input pair, and the pair charges its two drains
at rates set by the input difference. Each drain drives a PMOS pull-up that holds its
latch node at vdd, and the pull-up of the faster drain lets go first, near vdd less a
PMOS threshold. The cross-coupled latch below, fed by a long latch tail, then pulls that
node down, and its sense inverter sets the NOR latch. The input devices see only the
drains and never the regenerating nodes, and every node starts each decision at its
reset level, so the charge that the pair draws from the floating top plates during a
decision returns at reset.

The tail saturates at the fast corner and drops about 0.07 V when slow and cold, and
the pull-ups let go at a level that rises with the supply as the tail current does.
The NMOS gate capacitor on each drain inverts once its drain passes an NMOS threshold,
which happens early at the fast corner, and lengthens the fast window most. The
integration window therefore moves by a factor of 1.97 over the corners, where the
first release's switched tail moved it by 6.4.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v08_m20
     - ff_1v32_85
     - Run
   * - offset sigma, 30 fixed-seed samples
     - 2.22 mV
     - 2.05 mV
     - 2.54 mV
     - CI of f2daca8, extracted
   * - worst decision of 30 samples, 1 mV beyond the offset
     -
     - 2.650 ns
     -
     - as above
   * - ``kick_mv``, change of the held difference over one decision
     - 0.60 uV
     - 0.14 uV
     - 2.83 uV
     - ``kickback`` bench in the same CI run
   * - ``kick_cm_mv``, the same for the common mode
     - 0.25 uV
     - 0.10 uV
     - 1.32 uV
     - as above
   * - common-mode rise of the held plates during evaluation
     - 10.0 mV
     - 6.8 mV
     - 14.1 mV
     - scratch copy of the ``kickback`` deck, extracted
   * - noise estimate
     - 263 uV
     - 242 uV
     - 281 uV
     - model bench in the same CI run, extracted
   * - integration window of the noise estimate
     - 488 ps
     - 779 ps
     - 396 ps
     - ``scripts/comparator_noise.tcl`` on the extracted comparator of bb9ac05
   * - power at 130 MHz in every cycle, alternating decisions
     - 61.1 uW
     - 49.0 uW
     - 78.3 uW
     - scratch deck, extracted
   * - power at 130 MHz in every cycle, every decision alike
     - 51.7 uW
     -
     -
     - as above

At the five crossings of the ranges, without mismatch, the extracted comparator decides
in 1.557 ns (ss_1v32_m20), 2.030 ns (ff_1v08_85), 2.984 ns (ss_1v08_85), 2.606 ns
(ss_bcs_1v08_m20) and 1.505 ns (ff_wcs_1v32_85), with offsets within 0.12 mV (``signoff
sim bench/crossings.toml comparator`` at those corners on commit bb9ac05). The slow hot
crossing leaves 16 ps to the 3.0 ns that the decision row holds at ss_1v08_m20, and a
sample with mismatch there would take longer, because the latch regenerates more
slowly hot than cold. ``runs/crossings.txt`` still holds the first release's
comparator, since ``make crossings`` was not run again in full.

The kick over a whole decision is a few microvolts, because every node returns to its
reset level. While the comparator evaluates, the pair's channel and the rising tail and
drains lift both plates together, by up to 14.1 mV at ff_1v32_85, and that rise returns
at reset. It counts in ``dac_cm``. A 24 by 0.3 um pair lifted them by 22.7 mV at
ff_1v32_85 (Design failures, Comparator).

The comparator draws more than its 40 uW budget at tt. In the converter it decides ten
times in thirteen cycles, which gives 40 to 47 uW. ``comparator_power_aim`` in
``signoff/pending`` keeps the budget open.

The noise estimate counts the first stage only. A 10 mV threshold shift on one latch
NMOS moves the offset by 2.0 mV at ff_1v32_85 and 1.4 mV at tt (schematic), so the latch's
own noise enters divided by five to seven, and it is not in the figure.

The clock couplings onto each differential pair of the extracted comparator (``signoff
extract signoff/comparator.toml comparator``, C only, summed per net pair by a scratch
reader, not by a committed check) match within 10%:

.. list-table::
   :header-rows: 1

   * - Clock
     - Pair
     - a or p side
     - b or n side
   * - ``clk_b``
     - ``drain_a``, ``drain_b``
     - 0.106 fF
     - 0.106 fF
   * - ``clk_b``
     - ``regen_a``, ``regen_b``
     - 0.168 fF
     - 0.168 fF
   * - ``clk_b``
     - ``sense_a``, ``sense_b``
     - 0.061 fF
     - 0.061 fF
   * - ``clk_b``
     - ``latch_p``, ``latch_n``
     - 0.083 fF
     - 0.087 fF
   * - ``clk_b``
     - ``outp``, ``outn``
     - 0.036 fF
     - 0.038 fF
   * - ``clk``
     - ``latch_p``, ``latch_n``
     - 0.005 fF
     - under 0.001 fF

Every other clock coupling onto ``inp``, ``inn`` and the pairs above is under 0.001 fF.
Each end dummy has its drain on vdd and its source on ``tail``. The two drain capacitors
have source and drain on vss, so Magic writes the vss node's junction (78.4 um², 478 um)
onto one of them, where it lies between vss and vss and has no effect.

The logic, flow and model rows are judged once, in the column that signoff names tt.
The logic bench and the reset test simulate RTL, and the flow judges its own slow and
fast Liberty corners. ``model_error_lsb`` is the largest code difference between the
model and the transistors on the 16 DC steps in the same converter run, with the model's
mismatch and noise off.

Mismatch and settling margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc CORNER=ss_1v08_m20`` runs the converter bench on the extracted core at
ss_1v08_m20 with 8 fixed-seed mismatch samples of the kit's statistical models, here on
commit f2daca8 with the reworked comparator. The record is ``runs/mc_ss_1v08_m20.txt``.
Without mismatch the same bench gives 0.532 LSB of code error at ss_1v08_m20 (the
1.0 ns step of ``make margin``).

.. list-table::
   :header-rows: 1

   * - Sample
     - Code error (LSB)
     - Tone error (LSB)
     - Common mode (mV)
     - Power (uW)
   * - 1
     - 1.518
     - 1.032
     - 15.6
     - 89.4
   * - 2
     - 2.002
     - 2.035
     - 9.3
     - 89.5
   * - 3
     - 0.789
     - 0.615
     - 13.1
     - 89.4
   * - 4
     - 1.579
     - 1.649
     - 9.5
     - 89.5
   * - 5
     - 1.679
     - 1.726
     - 12.0
     - 89.3
   * - 6
     - 0.987
     - 0.881
     - 16.6
     - 89.4
   * - 7
     - 1.098
     - 0.980
     - 11.2
     - 89.2
   * - 8
     - 1.061
     - 1.207
     - 9.2
     - 89.6

Samples 1, 2, 4, 5, 7 and 8 miss the code row and samples 1, 2, 4, 5 and 8 the tone row,
and ``mc_ss_1v08_m20`` in ``signoff/pending`` keeps them open. Every sample keeps the
common mode within the 20 mV row, and samples 1 and 6 go over the aim of 15 mV. The code
and tone rows judge each code against the ideal transfer with no allowance for offset,
and one LSB is about 2 mV at the top plates. The reworked comparator's offset sigma is
2.05 mV at this corner, against 1.93 mV for the first release's, and the new netlist
draws new samples, so six samples miss where five did before. An offset small enough for
every sample to pass (about 0.25 mV sigma) is out of reach without a trim (Design
failures, Comparator).

``make margin CORNER=ss_1v08_m20`` delays the co-simulated logic from 1.0 to 2.0 ns in
0.25 ns steps on the same core without mismatch, on commit f2daca8. All 16 DC codes stay
as at 1.0 ns, and the code and tone rows hold at every step, so the settling share keeps
at least 1.0 ns of margin (``runs/margin_ss_1v08_m20.txt``). The tone's codes move by a
few tenths of an LSB between steps, because the delay also moves the instant at which the
switches open.

Tone
~~~~

A 64-point coherent tone at bin 27 (4.219 MHz, 2.0 Vpp) on the whole converter at
ss_1v08_m20, with the comparator and switches extracted, gave codes from 24 to 999 with
none at 0 or 1023, 61.26 dB SNDR and 69.45 dB SFDR (``make sim CORNER=ss_1v08_m20``,
record in ``runs/sim_ss_1v08_m20.txt``). The same run converted the 16 DC steps within
0.691 LSB. The tone deck took 4235 s of CPU time and the converter deck 1274 s. A tone of
64 points leaves few bins for the noise, so these figures are coarser than the model's.

.. image:: sim_tone.png
   :alt: transistor-level tone at ss_1v08_m20

Model
-----

The real-number model (``model/ransca_model.sv``) is a SystemVerilog converter that runs
in Icarus Verilog (``iverilog -g2012``) around the real ``rtl/sar_logic.sv``. When
``sample`` falls it waits the aperture delay, then holds each side at the cubic that the
transistors' held-value sweep gives for that side's input. While the logic decides, each
top plate moves by each half's weight times its bottom plate's move, and the comparator
decides on the difference less its offset plus its noise. Each unit capacitor draws its
own mismatch from the kit's cap_cmim matching, 1% over the square root of its area in
um², and kT/C noise of the measured top-plate capacitance adds to each held value. Seeds
are fixed, so a run repeats exactly.

The model bench (``scripts/model.tcl``) makes the block runs at the corner it is given,
each its own ngspice process with one thread, writes the parameters and converts a
coherent tone of 1024 points at bin 441 (4.307 MHz), 2.0 Vpp, whose SNDR and SFDR the
project's Tcl FFT computes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
   * - weights of each half
     - charge steps of one ``cdac`` with the open switch, the comparator input and the
       top wire on its top plate (``bench/model_cdac.sp``)
     - 0.24490 (256r) to 0.00096 (1g)
   * - top-plate capacitance
     - current of a 0.1 V ramp on the same top plate
     - 2.305 pF
   * - held transfer, offset and gain of each side
     - seven differential levels from -1.1 to +1.1 V on the analog core with the logic's
       sampling timing, read just before the first comparison (``bench/model_hold.sp``)
     - 0.48816 V + 0.93238 x
   * - comparator offset
     - the ``comparator`` bench's search, without mismatch
     - -0.56 mV
   * - comparator noise (estimate)
     - ``.noise`` integrated over the measured integration window
       (``scripts/comparator_noise.tcl``)
     - 480 uV rms

The parameters come from ``make model CORNER=tt`` (``runs/model_tt.txt``), with the
comparator and switches extracted. The cubic fits the seven held levels within 31 uV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v08_m20
     - ff_1v32_85
   * - SNDR
     - 60.46 dB
     - 61.29 dB
     - 60.45 dB
   * - SFDR
     - 78.25 dB
     - 80.38 dB
     - 77.93 dB
   * - comparator noise estimate
     - 262.5 uV
     - 242.0 uV
     - 281.3 uV

These come from the model bench in the CI run of commit bb9ac05, with the reworked
comparator extracted. The SNDR stretch row of 58 dB holds at every corner, where the
first release missed it by 0.01 dB at ff_1v32_85. The plan's budget (R21) gives 59.4 dB
with 0.35 mV of comparator noise, and the estimate lies under that at every corner.

.. image:: model_spectrum.png
   :alt: model spectrum at bin 441

A sine histogram of 2^18 model conversions at tt, 1.1 V differential peak, gives a DNL
from -0.168 to +0.196 LSB, an INL within 0.152 LSB and no missing code (``make model
CORNER=tt``, ``runs/model_tt_linearity.txt``).

.. image:: model_linearity.png
   :alt: model DNL and INL

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converter bench runs the whole converter deck, the model's block runs beside it, and
then the model on the same 16 DC steps. At tt the model gives every code that the
transistors give. At ss_1v08_m20 and ff_1v32_85 it differs by one code on two and three
of the 16 steps, where the transistors' own codes sit 0.69 and 0.83 LSB from their held
values (``signoff sim signoff/ransca.toml converter --corner C``). A model whose held
transfer is the ideal charge sharing of the range halves, so that it converts the input
itself, misses the transistors by 3 codes at every corner. The bench prints
that figure too, as ``model_error_ideal_front_end_lsb``. The switch's turn-off moves the
held value, and the model's measured held transfer carries it.

Logic
-----

The SAR logic is synchronous on the falling edge of ``clk`` and is described under
Operation. Its self-checking bench (``bench/logic_bench.sv``) runs the model with ideal
parameters around the real logic. It checks every code of a ramp through all 1024 code
centres and of 300 seeded random inputs against the ideal transfer, the state-by-state
order of ``sample``, ``dac_down``, ``dac_up`` and ``valid`` against a reference of the
sequence, an over-range input on both sides with the conversion after it, and
``rst_n`` asserted in the middle of a conversion. The reset test
(``bench/reset_test.sv``) releases reset on each clock edge and at times between edges
and counts every unknown output from the moment reset is asserted. ``scripts/logic.tcl``
runs both in Icarus and prints ``failures`` and ``reset_unknowns``. Both are 0.

``scripts/flow.tcl`` takes the logic through the stock OpenROAD flow on sg13g2_stdcell
with both Liberty corners, a 5% derate, the comparator's arrival window and the 1.0 ns
bound from the ``clk`` port to every ``dac_*`` and ``sample`` output
(``flow/constraint.sdc``). ``make flow`` writes ``runs/flow.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routed violations
     - 0
   * - worst setup slack, slow Liberty (1.08 V, 125 C)
     - 0.130 ns
   * - worst hold slack, fast Liberty (1.32 V, -40 C)
     - 0.120 ns
   * - clock to ``dac_*`` and ``sample``, slow Liberty
     - 0.870 ns
   * - standard-cell area
     - 3847 um²
   * - die
     - 127.5 by 127.5 um (16267 um²)
   * - power at 130 MHz, typical Liberty, activity of the logic bench
     - 517.5 uW

The routed clock-to-output delay stays inside the 1.0 ns that the co-simulated logic
assumes, so the converter rows stand with that delay.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_1v08_m20
     - ff_1v32_85
     - Run
   * - transistor blocks and reference charge
     - 101.5 uW
     - 89.4 uW
     - 119.0 uW
     - ``power_uw`` of the converter bench (extracted core), CI of f2daca8 at tt and
       converter runs of bb9ac05 at the other corners
   * - SAR logic at 130 MHz
     - 517.5 uW
     - 517.5 uW
     - 517.5 uW
     - ``make flow``, typical Liberty at every corner
   * - total
     - 619.0 uW
     - 606.9 uW
     - 636.5 uW
     -
   * - Walden figure of merit, total
     - 71.8 fJ/step
     - 64.0 fJ/step
     - 74.0 fJ/step
     - with the model's SNDR (CI of f2daca8)
   * - Walden figure of merit, analog only
     - 11.8 fJ/step
     - 9.4 fJ/step
     - 13.8 fJ/step
     - with the model's SNDR

The figure of merit is P / (2^ENOB fs) with ENOB = (SNDR - 1.76) / 6.02 and fs = 10 MS/s.
The logic's power is the flow's at the typical Liberty, used at every corner. It is
over twice the 170 to 240 uW that the design review estimated, and nearly all of it is
clocking: with every data activity set to zero the flow still reports 385 uW, about
7 uW for each of the 37 registers' clock pins and 126 uW for the clock tree. The
specification's power row covers the transistor blocks and the reference charge only,
and holds at tt.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Source
   * - ``comparator``
     - 36.2 by 22.6 um
     - 817 um²
     - drawn (``signoff run signoff/comparator.toml``)
   * - ``bootstrap_switch``, two placed
     - 110 by 30 um each
     - 2 x 3341 um²
     - drawn (``signoff run signoff/bootstrap_switch.toml``)
   * - two arrays, 2048 units
     - 
     - 2756 um² of MIM before spacing
     - estimate from the netlist
   * - vdd and vref decoupling
     - 
     - 2 x 13225 um²
     - estimate from the netlist
   * - ``sar_logic``, routed
     - 127.5 by 127.5 um
     - 3847 um² of cells
     - ``make flow``

The SAR logic has 3847 um² of standard cells and routes on a die of 127.5 by 127.5 um
at 35% utilisation (``make flow``). With the drivers, the clock buffer and spacing the
analog part is about 0.04 mm², so the whole converter with its logic is about 0.06 mm².
This is an estimate from the netlists, the two drawn cells and the routed logic, not a
layout of the whole.

The two pictures below are generated by ``make plots`` (``scripts/layout_plot.py``) from
the GDS that ``make layout`` draws.

.. image:: comparator_layout.png
   :alt: comparator layout

.. image:: bootstrap_switch_layout.png
   :alt: bootstrapped switch layout

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
comparator noise is an estimate. ``scripts/comparator_noise.tcl`` first measures the
comparator's integration window at the corner with pairs of short input pulses of both
signs in transient, starting when the inverted clock has released the drain resets, then
holds the drains and the latch nodes at their mean levels over that window and runs
``.ac`` and ``.noise`` from 1 kHz to 100 GHz. The output noise is weighted by an ideal
integrator over the window and referred to the input by the gain. The estimate is
262.5 uV rms at tt, 242.0 uV at ss_1v08_m20 and 281.3 uV at ff_1v32_85, on the extracted
comparator (the model bench of the CI run of commit bb9ac05, which prints it as an
estimate at every corner). It counts the first stage only (see Comparator).

The sampled kT/C noise of 2.305 pF, the top-plate capacitance of ``make model CORNER=tt``,
is 42 uV rms on each side at tt. The model adds both
to its conversions, so the SNDR rows include them.

Device stress
-------------

The transistor testbenches turn on the kit's SWSOA checks and print ``soa_warnings``,
the number of the kit's messages in the run. That count includes power-up from ``uic``
and the values of rejected Newton iterations, so it is not a stress figure. The
``bootstrap`` bench instead prints every device and terminal pair of the switch that
passes the kit's 1.6 V lv limit after the first 5 ns, with its peak (``signoff sim
signoff/ransca.toml bootstrap --corner C``, which simulates the switch extracted from
its layout). The bench opens the switch with its input at 1.0 V. It prints none for that
opening at ff_1v32_85, extracted, in a run on commit e9a94b5. The peaks in the table, at
all three corners, come from the runs behind commit 2237043, before the replica of the
switch's input wiring was drawn, and have not been run since.

.. list-table::
   :header-rows: 1

   * - Device
     - Pair
     - Landed design (kit message, tt)
     - Now, worst of three corners
     - Fix
   * - ``xswitch``
     - VGB
     - 1.71 V
     - below 1.45 V
     - isolated p-well whose bulk follows the input while tracking
   * - ``xbottom_input``
     - VGB
     - 1.64 V
     - below 1.45 V
     - same isolated well
   * - ``xgate_cascode``
     - VDB
     - 1.64 V
     - 1.57 V at ss_1v08_m20
     - own isolated well with its bulk on its source
   * - ``xgate_cascode``
     - VDS
     - 1.67 V for about 30 ps at each opening (ss_1v08_m20)
     - 1.57 V at ss_1v08_m20
     - cascode widened from 8 to 16 um

When the switch opens with its input near 0 V, ``sample_late`` overshoots the supply
while the boost capacitor's bottom plate is pulled below ground, and the gate-source
voltage of ``xpgate_late`` passes the kit's 1.6 V briefly at each such opening at
ff_1v32_85 and at the fast, cold, high-supply crossing. At the crossing ss_1v08_85 the
switch-alone track bench of ``make crossings`` (extracted, ``runs/crossings.txt``)
counts 16 kit messages of 1.61 V VDS and VDB on the fingers of ``xgate_cascode``. The
``bootstrap`` bench at 1.08 V, 85 C, slow, with the switch extracted, prints no pair
over 1.6 V after the first 5 ns (``signoff sim signoff/ransca.toml bootstrap --corner
ss_1v08_m20 --at temp=85``), so the messages come from the supply ramp or from rejected
iterations. The junctions of the isolated wells (p-well to deep n-well and deep n-well
to substrate) are in neither the schematic nor the extracted netlist, because Magic does
not extract the kit's isolation box. They load ``vin``, not the held top plate.
