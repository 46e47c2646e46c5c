name: lpf3
type: elliptic
supply: [1.62 V, 1.98 V
