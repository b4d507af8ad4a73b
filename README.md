# RANSCA

RANSCA is a 10-bit, 10 MS/s differential SAR ADC for the baseband of a low-IF receiver on
IHP SG13G2. It runs from 1.08 to 1.32 V over -20 to 85 C, converts a 2.0 Vpp differential
input at 0.5 V common mode against a 1.0 V reference, and takes 13 cycles of a 130 MHz
clock a conversion.

Its capacitor array uses split-capacitor Vcm-based switching. Each binary weight is two
equal halves, one resting on the reference and one on ground, so the array rests at an
equivalent VREF/2 and holds the top-plate common mode with no Vcm buffer. The two
weight-32 halves of each side track their own input while the top plate samples, which
stretches the range to about 2.09 Vpp.

```
            vinp ──┬──────────────────────┐
                   │          ┌───────────┴──┐   topp  ┌──────────────┐
                   │  ┌──────►│ bootstrap    ├────┬───►│              │ comp_p
                   │  │       │ switch       │    │    │  PMOS-input  ├────────┐
                   │  │       └──────────────┘  ┌─┴──┐ │  double tail │ comp_n │
                   └──┼──────►┌──────────────┐  │cdac│ │  + NOR latch ├──────┐ │
                      │ range │ dac_drivers  ├─►│ P  │ └──────▲───────┘      │ │
                      │ ┌────►│ (P side)     │  └────┘        │ clk_comp     │ │
      clk ──►┌────────┴─┴─┐   └──────▲───────┘                │              ▼ ▼
             │ clock      ├──────────┼────────────────────────┘        ┌──────────┐
             │ buffer     │ sample   │ dac_down, dac_up                │ sar_logic│──► code[9:0]
             │            │◄─────────┼─────────────────────────────────┤ (d_cosim)│──► valid
             └────────────┘ clk_logic└─────────────────────────────────┤          │◄── rst_n
                                      (N side mirrored: switch, cdac N, └──────────┘
                                       dac_drivers N on vinn)
```

## Results

The comparator and the two bootstrapped switches are drawn. Every bench of the whole
converter simulates them as extracted from their layouts (C only), with the other blocks
as schematic netlists with estimated wire loads (the kit's `cparasitic`), in ngspice with
the SAR logic co-simulated through d_cosim. The real-number model runs in Icarus Verilog
with parameters from block runs at each corner. Each figure says which run made it: "CI"
is `make test` on a clean clone, in the run named below the table.

| Row | Limit | tt | ss_1v08_m20 | ff_1v32_85 | Netlist | Run |
|---|---|---|---|---|---|---|
| `conversion_typical`, code error on 16 DC steps | 1 LSB at tt | 0.019 LSB | | | extracted core | CI |
| `conversion`, code error on 16 DC steps | 1 LSB | 0.019 LSB | 0.532 LSB | 0.441 LSB | extracted core | CI |
| `tone_conversion`, code error on 4 tone conversions | 1 LSB | 0.472 LSB | 0.524 LSB | 0.560 LSB | extracted core | CI |
| `dac_cm`, top-plate common mode through a conversion | 20 mV | 11.2 mV | 9.4 mV | 15.2 mV | extracted core | CI |
| `power`, transistor blocks and reference charge | 250 uW at tt | 101.5 uW | | | extracted core | CI |
| `track_sfdr`, analog core with the DAC at rest | 65 dB | 94.6 dB | 78.4 dB | 89.6 dB | extracted core | CI |
| `track_sfdr`, both switches alone | 65 dB | 98.3 dB | 89.1 dB | 89.4 dB | extracted switch | CI |
| `comparator_decision`, worst of 30 samples | 3.0 ns at ss_1v08_m20 | | 2.650 ns | | extracted comparator | CI |
| `comparator_offset`, sigma of 30 samples | 5 mV at ss_1v08_m20 | | 2.052 mV | | extracted comparator | CI |
| `comparator_offset_stretch` | 3 mV at ss_1v08_m20 | | 2.052 mV | | extracted comparator | CI |
| `sndr`, model tone at bin 441 of 1024 | 55 dB (stretch 58 dB) | 60.46 dB | 61.29 dB | 60.45 dB | model | CI |
| `model_agreement`, model against transistors on 16 DC steps | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and extracted core | CI |
| `logic_bench`, failures | 0 | 0 | | | RTL with the model | CI |
| `logic_reset`, unknown outputs after reset | 0 | 0 | | | RTL in Icarus | CI |
| `flow_routing`, routed violations | 0 | 0 | | | routed logic | CI |
| `flow_setup`, slow Liberty, 5% derate | 0 ns | 0.130 ns | | | routed logic | CI |
| `flow_hold`, fast Liberty, 5% derate | 0 ns | 0.120 ns | | | routed logic | CI |

The project holds the reworked comparator to rows of its own beside the locked ones.

| Row | Limit | tt | ss_1v08_m20 | ff_1v32_85 | Netlist | Run |
|---|---|---|---|---|---|---|
| `comparator_kickback`, change of the held difference over one decision | 0.1 mV | 0.6 uV | 0.14 uV | 2.83 uV | extracted comparator | CI |
| `comparator_offset_corners`, sigma of 30 samples | 3 mV at tt and ff_1v32_85 | 2.219 mV | | 2.540 mV | extracted comparator | CI |
| `comparator_noise`, `.noise` estimate | 0.35 mV | 262.5 uV | 242.0 uV | 281.3 uV | extracted comparator | CI |

The two 30-sample runs at tt and ff_1v32_85 run in CI with `signoff/comparator.toml`, within
its CPU bound, so they need no separate record. The comparator still draws more than its
40 uW budget, and the drivers do not yet hold both kinds of bottom plate through the same
impedance. `signoff/pending` keeps both open with their figures.

Power is judged at tt only. The reworked comparator raised it from 80.1 to 101.5 uW.
The SAR logic adds 517.5 uW at 130 MHz (`make flow`, typical Liberty), almost all of it
clocking, so the whole converter takes about 0.62 mW at tt. The logic, flow and model rows stand in the tt
column, because the logic bench simulates RTL and the flow judges its own Liberty
corners. The
comparator rows come out the same in `signoff/ransca.toml` and in
`signoff/comparator.toml`. `track_sfdr` is judged on the analog core with its DAC at rest in
`signoff/ransca.toml` and on the two switches alone in `signoff/bootstrap_switch.toml`. The conversion rows judge each code against the ideal transfer with no
allowance for offset. `make mc CORNER=ss_1v08_m20` finds six of eight mismatch samples
over the code row and five over the tone row on commit f2daca8, most likely from the untrimmed
comparator offset, and `signoff/pending` lists them.

The figures come from the CI run of commit f2daca8 on a clean clone with an empty HOME.
All three configurations gave SIGNOFF PASS, and all four planted faults were caught. It
took 28.4 minutes of wall time and 9,810 CPU-seconds on 8 cores, with a two-process
driver study running beside it (`runs/ci_time.txt`). The CI run of bb9ac05, the same
design before the DC levels were placed again at its code centres, gave the same
comparator, model and track figures. Other work on the machine moves each deck's CPU time
by up to 30%. The datasheet gives the comparator's other figures and the runs that made
them.

The aims that three recorded attempts left unmet are listed in `signoff/pending`, each
with its best figure, and `make test` prints them.

### Drawn cells

| Cell | Size | Area | DRC | LVS | Wiring from extraction |
|---|---|---|---|---|---|
| `comparator` | 36.2 by 22.6 um | 816.8 um² | 0 errors | match | 119.4 fF |
| `bootstrap_switch` (placed twice) | 110 by 30 um | 3341.3 um² | 0 errors | match | 177.8 fF |

The layouts are drawn by `layout/comparator.tcl` and `layout/bootstrap_switch.tcl`
(Magic Tcl, the kit's device generators) and pictured in `doc/`. The project's own rule
script (`scripts/layout_rules.py`) finds no LU.b or wide-metal spacing violation in
either cell. The comparator's row is from commit f2daca8: DRC and LVS from its CI run, size
and area from the drawn GDS, and the wiring as the sum of every capacitor that `make extract`
writes to `build/extracted/comparator.spice`, added up by a one-off command, not a committed
script.

## Use

You need the machine's tools on PATH: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog 13, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`, by default
`/opt/eda/bin/python3`), the OpenROAD flow under `$FLOW_HOME`, GNU make, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`. On a fresh machine two commands do all the set-up:
`make sim` and `make test` each first install the Debian packages that the machine lacks
(Tcl, tcllib, g++, perl and python3, with apt-get as root or through sudo) and check the
other tools (`scripts/install.sh`).

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. `make signoff` runs the three configurations
(`signoff/ransca.toml`, `signoff/comparator.toml`, `signoff/bootstrap_switch.toml`)
together and repeats each one's verdict at the end.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | Installs the Debian packages that the machine lacks, builds everything from source, draws both cells, runs the script tests and the layout rule script, then signs off all three configurations | 24 to 31 min |
| `make sim CORNER=ss_1v08_m20` | Installs what the machine lacks, then converts the DC steps and a 64-sample coherent 2.0 Vpp tone at bin 27 on the whole converter, and writes SNDR, SFDR, clipped codes and CPU time to `runs/sim_CORNER.txt` | 75 min, the tone deck taking 4,200 to 4,500 CPU-seconds |
| `make model CORNER=tt` | Runs the model bench at one corner (block runs, 1024-point tone) and a sine histogram of 2^18 model conversions, and writes `runs/model_CORNER.txt` with the tone's codes and each code's DNL and INL beside it | 4 min |
| `make flow` | Takes the SAR logic through the stock OpenROAD flow and writes `runs/flow.txt` | 2 min |
| `make mc CORNER=ss_1v08_m20` | Runs the converter bench on 8 fixed-seed mismatch samples and writes `runs/mc_CORNER.txt` | 22 min |
| `make margin CORNER=ss_1v08_m20` | Delays the co-simulated logic from 1.0 to 2.0 ns in 0.25 ns steps and writes `runs/margin_CORNER.txt` | 18 min, shared with two other converter runs |
| `make crossings` | Runs the comparator, switch-alone track, driver and clock-buffer benches at the five crossings and writes `runs/crossings.txt` | 13 min, shared with other runs |
| `make blocks CORNER=tt` | Runs the driver and clock-buffer benches at one corner | 7 min |
| `make comparator-record CORNER=ss_1v08_m20` | Runs the comparator bench's 30 fixed-seed samples at the corner (ss_1v08_m20 when CORNER is not given, or tt, or ff_1v32_85) and writes each sample's offset and decision time to `runs/comparator_CORNER.txt` | 3 min |
| `make layout` | Draws both cells into `build/layout/` | under 10 s |
| `make extract` | Extracts both cells into `build/extracted/` | about 1 min |
| `make plots` | Draws the pictures of both cells and the datasheet's curves from the records in `runs/` into `doc/`, installing matplotlib for python3 if it is missing | under 1 min |
| `make cosim` | Builds the d_cosim library of the SAR logic with `ngspice vlnggen` | under 1 min |
| `make netlist` | Rewrites the generated files into `build/` for signoff's rebuilt check | under 1 s |
| `signoff sim signoff/ransca.toml bootstrap --corner tt` | Prints the sampling switch's on-resistance, its variation and every terminal pair over 1.6 V. `signoff run` skips this testbench, because no row uses it | about 1 min |

`CORNER` takes `tt`, `ss_1v08_m20` or `ff_1v32_85`. The long targets print their
progress once a minute, for a simulation the simulated time reached against the run's
end. CI runs `.ci/run`, which only calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, hand-written SPICE. `cdac.sp` is written by `cdac.tcl`. |
| `layout/` | Magic Tcl scripts that draw the comparator and the bootstrapped switch |
| `rtl/` | The SAR logic and its d_cosim wrapper |
| `model/` | The real-number model of the converter (SystemVerilog, Icarus Verilog) |
| `flow/` | Settings and constraints of the SAR logic for the stock OpenROAD flow |
| `bench/` | ngspice testbenches, the model's block decks and run bench, the logic bench and the reset test, and `crossings.toml` for the block benches at the crossings |
| `scripts/` | Measurement scripts (Tcl) and their drivers |
| `tests/` | Script tests, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |
| `runs/` | Recorded runs of the make targets and the CPU time of CI |
