name: lpf5
type: elliptic
order: 5
ripple: 0.1 dB
attenuation: 50 dB
band_edge: 1 MHz
supply: [1.62 V, 1.98 V]
temperature: [-40 C, 125 C]
current_budget: 300 uA
load: 0.2 pF
