vz {{ forward }} {{ back }} dc 0 ac 1
iz 0 {{ forward }} dc 0 ac 0
.control
ac dec 100 {{ fstart }} {{ fstop }}
let tv = -v({{ back }}) / v({{ forward }})
alter vz ac = 0
alter iz ac = 1
ac dec 100 {{ fstart }} {{ fstop }}
let ti = i(vz) / (1 - i(vz))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
let gain0 = mag[0]
let real0 = real(t[0])
meas ac ugf when mag = 1 fall = 1
meas ac phase_ugf find phase at = ugf
let pm = 180 + phase_ugf
echo "dc_gain = $&gain0"
echo "dc_real = $&real0"
echo "phase_margin = $&pm"
.endc
.end
