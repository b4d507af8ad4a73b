Bootstrapped switch on resistance and device stress

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Sample driver
* Model the clock buffer's last stage as a kit inverter behind a 100 ps source edge.
vclock clock_bar 0 pwl 0 {vdd} 40n {vdd} 40.1n 0 340n 0 340.1n {vdd}
xdriver_p sample clock_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdriver_n sample clock_bar 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input ramp
* Start below 0 V and reach 1.1 V so that the pin itself spans 0 to 1.0 V under the 1 mA load.
* Return to 1.0 V before the switch opens.
vsource source 0 pwl 0 -0.1 50n -0.1 290n 1.1 300n 1.0 360n 1.0
rsource source vin 50

* Switch under test
* Hold vcross at ground, since this bench has one input only.
xdut vin switch_out sample vdd 0 0 bootstrap_switch
vsense switch_out vout 0

* Array load
* Sink 1 mA while the switch is on, so that the drop across it is well above the solver tolerance.
xarray1 vout 0 cap_cmim w=19.3u l=19.3u
xarray2 vout 0 cap_cmim w=19.3u l=19.3u
xarray3 vout 0 cap_cmim w=19.3u l=19.3u
xarray4 vout 0 cap_cmim w=19.3u l=19.3u
xw1 vout 0 cparasitic c=40f
isink vout 0 pwl 0 0 45n 0 46n 1m 330n 1m 331n 0

* Enable the kit's safe-operating messages
.param SWSOA=1

.control
save v(vin) v(vout) v(sample) v(vdd) i(vsense)
save v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.body) v(xdut.pgate) v(xdut.discharge) v(xdut.samplen) v(xdut.sample_late) v(xdut.pgate_mid)
save v(xdut.hold) v(xdut.hold_mid) v(xdut.late1) v(xdut.sample_later)
tran 20p 360n

* Measure Ron over the input range
let window = (time gt 55n) and (time lt 325n) and (v(vin) ge 0) and (v(vin) le 1.0)
* Divide by 1 A outside the window, where the switch current can be exactly zero.
let ron = window * (v(vin) - v(vout)) / (i(vsense) + 1 - window)
let ron_max = vecmax(ron)
let ron_min = vecmin(ron + 1e6 * (1 - window))
let ron_variation = ron_max - ron_min
let points = mean(window) * length(window)
if points < 100
  echo error: Ron window holds too few points
  quit 1
end
echo ron_ohm = $&ron_max
echo ron_variation_ohm = $&ron_variation

* List every device as name, drain, gate, source and bulk
set devices = ( xinverter_p v(xdut.samplen) v(sample) v(vdd) v(vdd) )
set devices = ( $devices xinverter_n v(xdut.samplen) v(sample) 0 0 )
set devices = ( $devices xdelay_p v(xdut.sample_late) v(xdut.samplen) v(vdd) v(vdd) )
set devices = ( $devices xdelay_n v(xdut.sample_late) v(xdut.samplen) 0 0 )
set devices = ( $devices xlate1_p v(xdut.late1) v(xdut.sample_late) v(vdd) v(vdd) )
set devices = ( $devices xlate1_n v(xdut.late1) v(xdut.sample_late) 0 0 )
set devices = ( $devices xlate2_p v(xdut.sample_later) v(xdut.late1) v(vdd) v(vdd) )
set devices = ( $devices xlate2_n v(xdut.sample_later) v(xdut.late1) 0 0 )
set devices = ( $devices xhold_p1 v(xdut.hold) v(sample) v(vdd) v(vdd) )
set devices = ( $devices xhold_p2 v(xdut.hold) v(xdut.sample_later) v(vdd) v(vdd) )
set devices = ( $devices xhold_n1 v(xdut.hold) v(sample) v(xdut.hold_mid) 0 )
set devices = ( $devices xhold_n2 v(xdut.hold_mid) v(xdut.sample_later) 0 0 )
set devices = ( $devices xswitch v(vout) v(xdut.gate) v(vin) v(xdut.body) )
set devices = ( $devices xbody_track v(xdut.body) v(xdut.gate) v(vin) v(xdut.body) )
set devices = ( $devices xbody_hold v(xdut.body) v(xdut.late1) 0 0 )
set devices = ( $devices xcharge v(xdut.top) v(xdut.gate) v(vdd) v(xdut.top) )
set devices = ( $devices xbottom_reset v(xdut.bottom) v(xdut.hold) 0 0 )
set devices = ( $devices xconnect v(xdut.gate) v(xdut.pgate) v(xdut.top) v(xdut.top) )
set devices = ( $devices xbottom_input v(xdut.bottom) v(xdut.gate) v(vin) v(xdut.body) )
set devices = ( $devices xpgate_up v(xdut.pgate) v(sample) v(vdd) v(vdd) )
set devices = ( $devices xpgate_down v(xdut.pgate) v(sample) v(xdut.pgate_mid) 0 )
set devices = ( $devices xpgate_late v(xdut.pgate_mid) v(xdut.sample_late) v(xdut.bottom) 0 )
set devices = ( $devices xgate_cascode v(xdut.gate) v(vdd) v(xdut.discharge) v(xdut.discharge) )
set devices = ( $devices xgate_off v(xdut.discharge) v(xdut.samplen) 0 0 )
let device_count = 24

* Print each terminal pair over the kit's 1.6 V lv limit
* Power-up is left out, because the operating point starts the boost capacitor charged and
* the first 5 ns only settle it.
let after = time gt 5n
let count = 0
let n = 0
while n lt device_count
  let base = 5 * n
  let index = base + 1
  set name = $devices[$&index]
  let index = base + 2
  let drain = $devices[$&index]
  let index = base + 3
  let gate = $devices[$&index]
  let index = base + 4
  let source = $devices[$&index]
  let index = base + 5
  let bulk = $devices[$&index]
  let peak_vgs = vecmax(abs(gate - source) * after)
  let peak_vgd = vecmax(abs(gate - drain) * after)
  let peak_vds = vecmax(abs(drain - source) * after)
  let peak_vgb = vecmax(abs(gate - bulk) * after)
  let peak_vsb = vecmax(abs(source - bulk) * after)
  let peak_vdb = vecmax(abs(drain - bulk) * after)
  foreach pair vgs vgd vds vgb vsb vdb
    let peak = peak_$pair
    if peak gt 1.6
      echo stress $name $pair peak $&peak V
      let count = count + 1
    end
  end
  let n = n + 1
end
echo soa_warnings = $&count
.endc

.end
