* Converter testbench

* DC staircase, then a tone
* The 16 levels move only while the switches are open, and the staircase then returns to
* zero. A full-scale 4.3 MHz tone starts 8.1 ns before the 17th conversion opens its
* switches, at 216.5 periods plus the 1.2 ns of logic and switch delay. Its phase moves
* 154.8 degrees a conversion, so the 17th and 18th samples fall 12.6 degrees from a zero
* crossing, where the input moves fastest.
.param tone_start='216.5*100n/13 - 6.9n'
astaircase [%v(staircasep) %v(staircasen)] staircase
.model staircase filesource(file="$ROOT/tests/cases/dc_steps.txt" amplstep=true
+ amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1 timerelative=false)
vtonep stepp staircasep sin(0 0.5 4.3meg {tone_start})
vtonen stepn staircasen sin(0 -0.5 4.3meg {tone_start})

.param run_end='267.5*100n/13'
.include "$ROOT/bench/converter_core.sp"
.end
