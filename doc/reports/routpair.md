# Output resistance of gmcell_2out with the NIC divider

The fixture routpair holds two copies of gmcell_2out. Output pair 1 of copy A is loaded by a nicdiv and that of copy B by an actdiv, each biased at the It / I0 that the divider sizer sets for one output pair alone (0.0074, node `pair` in doc/reports/sizing.md). The zout bench (cliffgm/zout.py, template cliffgm/templates/zout.sp) holds VL, VR and VB at VCM, drives each measured pair in opposite phase at 1 kHz, and servos the trim gates of each measured pair so that its wires carry no DC current into the bench sources, as the common-mode feedback will. The output resistance of a pair is 2/g, where g is the real part of the current per volt drawn by one wire. rout_ratio is the resistance with nicdiv over the resistance with actdiv. The stretch row rout_ratio asks for at least 5.

The figures below are those of `signoff run signoff/lpf3.toml`, which runs the bench on the extracted routpair ("rc" parasitics) at every corner and leaves them in build/signoff/lpf3/spec/zout/CORNER/command.log.

| corner | Rout with actdiv (Mohm) | Rout with nicdiv (Mohm) | rout_ratio | VB - VCM of the nicdiv (mV) |
|---|---|---|---|---|
| tt | 12.62 | 60.72 | 4.81 | -0.15 |
| ss_cold | 12.62 | 45.47 | 3.60 | -0.39 |
| ss_hot | 9.73 | 31.67 | 3.25 | -0.21 |
| ff_cold | 13.46 | 54.27 | 4.03 | -0.10 |
| ff_hot_lowv | 9.85 | 31.40 | 3.19 | -0.18 |
| sf_cold | 12.36 | 41.43 | 3.35 | -0.41 |
| fs_hot | 11.73 | 67.50 | 5.75 | +0.12 |

The stretch row is met only at fs_hot. The divider is set so that the least net conductance over the corners is 0.1 % of Gm, and the output conductance of a pair spreads from 0.47 to 0.65 % of Gm over the corners while the NIC's share tracks it only in part, so the net conductance left at the other corners is 0.1 to 0.2 % of Gm and the ratio stays between 3.2 and 5.8. A ratio of 5 at every corner would need the net conductance within 20 % of the pair's own at every corner, which no single It / I0 gives. The ratio at tt on the schematic (4.70, `signoff sim signoff/lpf3.toml zout --corner tt --schematic`) agrees with the node bench of the sizer (0.497 over 0.106 % of Gm, a ratio of 4.69).
