* capacitance of one {{ model }} unit, {{ w }} x {{ l }} um, at {{ corner }}
{{ header }}
vplate top 0 dc 0 ac 1
xcap top 0 {{ model }} w={{ w }} l={{ l }}
.control
ac lin 1 {{ frequency }} {{ frequency }}
let c = imag(-i(vplate)) / (2 * pi * {{ frequency }})
echo "c = $&c"
.endc
.end
