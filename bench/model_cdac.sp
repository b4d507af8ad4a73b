Array charge steps for the model

* Template for scripts/model_blocks.tcl, which adds the corner's header and the cells
* netlist after this title and fills each placeholder. One side's array carries its real top
* plate loads: the open sampling switch, the comparator input and the top wire. The top
* plate is first driven through an ideal switch with a 0.1 V ramp, and the whole top
* capacitance is the ramp's current over its slope. The switch then opens and each half's bottom plate
* makes its conversion move in turn, alternating down and up so that the top stays near
* 0.5 V. Each half's weight is the top plate's move over its bottom plate's move.

* Supplies
vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vref 0 {vref}
vcommon common 0 0.5

* Top plate drive
* Ramps from 0.5 to 0.6 V over 5 to 7 ns and back over 12 to 14 ns, and opens at 20 ns.
* A step's charge integrated over its spike read 30% high, so a ramp's current is used.
vdrive drive 0 pwl(0 0.5 5n 0.5 7n 0.6 12n 0.6 14n 0.5)
vopen open 0 pwl(0 1 20n 1 20.1n 0)
stop drive top open 0 top_switch
.model top_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* Array
xarray top b256r b256g b128r b128g b64r b64g b32r b32g b16r b16g
+ b8r b8g b4r b4g b2r b2g b1r b1g vref 0 cdac

* Bottom plate moves
@SOURCES@

* Top plate loads
* The switch is held open with its boost capacitor discharged, and vcross takes the
* common mode as the other side's input would.
vsample sample 0 0
xswitch common top sample vdd 0 common bootstrap_switch
vclock clock 0 0
xcomparator top common clock outp outn vdd 0 comparator
xwiretop top 0 cparasitic c=10f

* Keep a quarter-nanosecond largest step, so that the ramp holds time points to average.
.tran 50p @RUN_END@ 0 0.25n uic

.control
save v(top) i(vdrive)
run
rusage time
meas tran ramp_current avg i(vdrive) from=5.5n to=6.5n
let total_capacitance = -ramp_current / (0.1 / 2n)
echo "cdac_total_capacitance = $&total_capacitance"
@MEASURES@
.endc
.end
