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
RESULTS_TABLE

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
