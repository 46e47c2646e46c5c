name: cheb5
type: chebyshev
order: 5
ripple: 0.5 dB
band_edge: 2 MHz
supply: [1.7 V, 1.9 V]
temperature: [-40 C, 125 C]
current_budget: 300 uA
load: 100 fF
