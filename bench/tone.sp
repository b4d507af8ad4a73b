* Converter tone testbench

* Full-scale tone
* 2.0 Vpp differential at bin 27 of 64 conversions (4.219 MHz), coherent at 10 MS/s.
.param tone='27/64*10meg'
vinputp stepp 0 sin(0.5 0.5 {tone})
vinputn stepn 0 sin(0.5 -0.5 {tone})

.param run_end='853.5*100n/13'
.include "$ROOT/bench/converter_core.sp"
.end
