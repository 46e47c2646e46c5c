name: lpf3
type: elliptic
order: 3
ripple: 0.28 dB
attenuation: 28 dB
band_edge: 1 MHz
supply: [1.62 V, 1.98 V]
temperature: [-40 C, 125 C]
current_budget: 200 uA
load: 0.2 pF
ripple: 0.5 dB
