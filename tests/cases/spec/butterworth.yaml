name: bw4
type: butterworth
order: 4
band_edge: 250 kHz
supply: [1.62 V, 1.98 V]
temperature: [0 C, 85 C]
current_budget: 150 uA
load: 0 F
