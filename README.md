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
                   │  │       └──────────────┘  ┌─┴──┐ │  StrongARM   │ comp_n │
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

Every figure is from the schematic netlists with estimated wire loads (the kit's
`cparasitic`), simulated in ngspice with the SAR logic co-simulated through d_cosim.
Nothing is drawn or extracted yet, and the model does not exist yet.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| `conversion_typical`, code error on 16 DC steps | at most 1 LSB | 0.976 LSB | tt | CI |
| `conversion`, code error on 16 DC steps | at most 1 LSB | 0.976 LSB (0.479 at ss, 0.732 at ff) | all three | CI |
| `dac_cm`, top-plate common-mode move | at most 20 mV | 17.1 mV (13.0 at tt, 16.8 at ff) | all three | CI |
| `power`, transistor blocks and reference charge | at most 250 uW | 66.4 uW | tt | CI |
| `track_sfdr`, held top plate, 4.336 MHz, 2.0 Vpp | at least 65 dB | 68.4 dB (71.6 at tt, 74.7 at ff) | all three | CI |
| `comparator_decision`, worst of 30 samples | at most 3.0 ns | 1.468 ns | ss_1v08_m20 | CI |
| `comparator_offset`, sigma of 30 samples | at most 5 mV (stretch 3 mV) | 2.14 mV | ss_1v08_m20 | CI |
| Tone on the whole converter, 64 points at bin 27 | no code at 0 or 1023 | codes 26 to 997, SNDR 63.7 dB, SFDR 69.7 dB | tt | `make sim CORNER=tt` |
| CPU time of one converter deck | | 1348 s | tt | `make sim CORNER=tt` |

"CI" is the run of `make test` on a clean clone at commit e10bebb. The comparator rows
are specified on the extracted layout and are met here on the schematic only, because
nothing is drawn yet. The `make sim` record in `runs/sim_tt.txt` was made before the
final PMOS of weights 256 and 128 was trimmed from 13 and 6.5 um to 12.5 and 6.25 um.
At tt the code error is 0.976 LSB at the two outermost steps (plus and minus 0.938 V),
where the converter is about 0.48 LSB off. Before that trim it was 0.025 LSB. The row is
met, with little margin, and the cause is still open (see `doc/failures.rst`).

Rows not yet met, parts not yet built and the planted faults still to come are listed in
`signoff/pending`, which CI prints.

## Use

You need the machine's tools on PATH: ngspice 45 with XSPICE d_cosim, Verilator,
Tcl with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | Converts the 16 DC steps and a 64-sample coherent 2.0 Vpp tone at bin 27 on the whole transistor-level converter, and writes SNDR, SFDR, clipped codes and CPU time to `runs/sim_tt.txt` |
| `make test` | Builds everything from source, runs the measurement script tests, then `signoff run signoff/ransca.toml` |
| `make cosim` | Builds the d_cosim library of the SAR logic with `ngspice vlnggen` |
| `make netlist` | Rewrites the generated files into `build/` for signoff's rebuilt check |
| `signoff sim signoff/ransca.toml bootstrap --corner tt` | Prints the sampling switch's on-resistance and its variation. `signoff run` skips this testbench, because no row uses it |

`CORNER` takes `tt`, `ss_1v08_m20` or `ff_1v32_85`. CI runs `.ci/run`, which calls
`make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, hand-written SPICE. `cdac.sp` is written by `cdac.tcl`. |
| `rtl/` | The SAR logic and its d_cosim wrapper |
| `bench/` | ngspice testbenches |
| `scripts/` | Measurement scripts (Tcl) and their drivers |
| `tests/` | Script tests and test inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |
| `runs/` | Recorded runs of `make sim` |
