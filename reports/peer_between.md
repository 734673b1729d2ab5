# The peer's tables between grid points

Written by `koibis between --jobs 8 --report reports/peer_between.md` (koibis/peer_between.py) from the case file charlib/between.toml. The netlist runs are ngspice on the kit's io netlist into a lumped C, c2p ramped linearly with the Liberty's input transition.

Each load interval is read at 0.25, 0.5, 0.75 of its width at every grid input transition, and each transition interval at 0.5 of its width at every grid load. The load axis is 1, 2, 5, 20 pF.

1324 points read, 0 beyond 5 % or 2 ps, in 694 ngspice runs (1545 core-s, 196 s wall on 8 jobs), run started 2026-12-21 09:37 UTC.

The points that the case file lists:

| cell | corner | table | input transition (ns) | load (pF) | table (ns) | netlist (ns) | error (%) | within |
|---|---|---|---|---|---|---|---|---|
| TriOut30mA | max | rise_transition | 0.1 | 2 | 0.4599 | 0.4587 | +0.28 | yes |
| TriOut30mA | max | rise_transition | 0.1 | 2.5 | 0.5054 | 0.5112 | -1.13 | yes |
| InOut30mA | max | rise_transition | 0.1 | 2 | 0.4621 | 0.4609 | +0.28 | yes |
| InOut30mA | max | rise_transition | 0.1 | 2.5 | 0.5075 | 0.5132 | -1.11 | yes |

The worst point is +2.58 % (sg13g2_IOPadTriOut30mA at min, fall_transition, 0.5 ns, 8.75 pF). The worst point of each cell, corner and table:

| cell | corner | table | input transition (ns) | load (pF) | table (ns) | netlist (ns) | error (%) | within |
|---|---|---|---|---|---|---|---|---|
| Out4mA | typ | cell_rise | 0.3 | 1 | 1.4417 | 1.4387 | +0.21 | yes |
| Out4mA | typ | cell_fall | 0.3 | 1 | 1.1759 | 1.1800 | -0.34 | yes |
| Out4mA | typ | rise_transition | 0.1 | 1.25 | 1.2546 | 1.2528 | +0.15 | yes |
| Out4mA | typ | fall_transition | 0.1 | 1.25 | 1.1467 | 1.1443 | +0.21 | yes |
| Out4mA | min | cell_rise | 0.1 | 1.25 | 2.4953 | 2.4997 | -0.17 | yes |
| Out4mA | min | cell_fall | 0.3 | 1 | 2.3169 | 2.3186 | -0.08 | yes |
| Out4mA | min | rise_transition | 0.1 | 1.25 | 1.9426 | 1.9401 | +0.13 | yes |
| Out4mA | min | fall_transition | 0.5 | 1.25 | 1.8162 | 1.8130 | +0.18 | yes |
| Out4mA | max | cell_rise | 0.1 | 16.25 | 5.5075 | 5.5006 | +0.13 | yes |
| Out4mA | max | cell_fall | 0.3 | 1 | 0.7243 | 0.7268 | -0.34 | yes |
| Out4mA | max | rise_transition | 0.1 | 1.25 | 0.8753 | 0.8736 | +0.19 | yes |
| Out4mA | max | fall_transition | 0.1 | 1.25 | 0.8071 | 0.8053 | +0.22 | yes |
| Out16mA | typ | cell_rise | 0.1 | 3.5 | 1.6954 | 1.7037 | -0.49 | yes |
| Out16mA | typ | cell_fall | 0.5 | 8.75 | 1.9907 | 1.9788 | +0.60 | yes |
| Out16mA | typ | rise_transition | 0.5 | 8.75 | 2.1240 | 2.1069 | +0.81 | yes |
| Out16mA | typ | fall_transition | 0.5 | 8.75 | 1.9925 | 1.9664 | +1.33 | yes |
| Out16mA | min | cell_rise | 0.1 | 3.5 | 2.8241 | 2.8403 | -0.57 | yes |
| Out16mA | min | cell_fall | 0.5 | 8.75 | 3.5598 | 3.5438 | +0.45 | yes |
| Out16mA | min | rise_transition | 0.1 | 8.75 | 3.2688 | 3.2444 | +0.75 | yes |
| Out16mA | min | fall_transition | 0.5 | 8.75 | 3.1221 | 3.0849 | +1.21 | yes |
| Out16mA | max | cell_rise | 0.5 | 3.5 | 1.3703 | 1.3771 | -0.50 | yes |
| Out16mA | max | cell_fall | 0.5 | 8.75 | 1.3105 | 1.3016 | +0.68 | yes |
| Out16mA | max | rise_transition | 0.5 | 8.75 | 1.4964 | 1.4824 | +0.95 | yes |
| Out16mA | max | fall_transition | 0.5 | 8.75 | 1.4169 | 1.3966 | +1.46 | yes |
| TriOut30mA | typ | cell_rise | 0.1 | 8.75 | 2.2895 | 2.3260 | -1.57 | yes |
| TriOut30mA | typ | cell_fall | 0.1 | 8.75 | 1.9921 | 2.0139 | -1.08 | yes |
| TriOut30mA | typ | rise_transition | 0.5 | 2.75 | 0.7138 | 0.7223 | -1.17 | yes |
| TriOut30mA | typ | fall_transition | 0.1 | 12.5 | 1.8400 | 1.7949 | +2.51 | yes |
| TriOut30mA | min | cell_rise | 0.1 | 8.75 | 3.7064 | 3.7589 | -1.40 | yes |
| TriOut30mA | min | cell_fall | 0.1 | 8.75 | 3.5704 | 3.6007 | -0.84 | yes |
| TriOut30mA | min | rise_transition | 0.1 | 2.75 | 1.0615 | 1.0723 | -1.01 | yes |
| TriOut30mA | min | fall_transition | 0.5 | 8.75 | 2.3010 | 2.2431 | +2.58 | yes |
| TriOut30mA | max | cell_rise | 0.1 | 8.75 | 1.6473 | 1.6765 | -1.74 | yes |
| TriOut30mA | max | cell_fall | 0.1 | 8.75 | 1.3118 | 1.3281 | -1.23 | yes |
| TriOut30mA | max | rise_transition | 0.5 | 3.5 | 0.5958 | 0.6048 | -1.50 | yes |
| TriOut30mA | max | fall_transition | 0.1 | 12.5 | 1.3288 | 1.2961 | +2.52 | yes |
| InOut4mA | typ | cell_rise | 0.3 | 1 | 1.4265 | 1.4326 | -0.42 | yes |
| InOut4mA | typ | cell_fall | 0.3 | 1 | 1.3046 | 1.3087 | -0.32 | yes |
| InOut4mA | typ | rise_transition | 0.5 | 1.25 | 1.2711 | 1.2694 | +0.13 | yes |
| InOut4mA | typ | fall_transition | 0.5 | 1.25 | 1.1568 | 1.1551 | +0.15 | yes |
| InOut4mA | min | cell_rise | 0.3 | 1 | 2.4668 | 2.4739 | -0.29 | yes |
| InOut4mA | min | cell_fall | 0.3 | 1 | 2.5136 | 2.5170 | -0.14 | yes |
| InOut4mA | min | rise_transition | 0.1 | 1.25 | 1.9674 | 1.9650 | +0.12 | yes |
| InOut4mA | min | fall_transition | 0.5 | 1.25 | 1.8315 | 1.8292 | +0.13 | yes |
| InOut4mA | max | cell_rise | 0.3 | 1 | 0.9749 | 0.9780 | -0.32 | yes |
| InOut4mA | max | cell_fall | 0.3 | 1 | 0.8113 | 0.8155 | -0.51 | yes |
| InOut4mA | max | rise_transition | 0.5 | 1.25 | 0.8875 | 0.8857 | +0.20 | yes |
| InOut4mA | max | fall_transition | 0.1 | 1.25 | 0.8144 | 0.8129 | +0.18 | yes |
| InOut30mA | typ | cell_rise | 0.1 | 8.75 | 2.2907 | 2.3271 | -1.56 | yes |
| InOut30mA | typ | cell_fall | 0.1 | 8.75 | 1.9932 | 2.0150 | -1.08 | yes |
| InOut30mA | typ | rise_transition | 0.1 | 3.5 | 0.8096 | 0.8190 | -1.15 | yes |
| InOut30mA | typ | fall_transition | 0.1 | 12.5 | 1.8414 | 1.7964 | +2.50 | yes |
| InOut30mA | min | cell_rise | 0.1 | 8.75 | 3.7082 | 3.7605 | -1.39 | yes |
| InOut30mA | min | cell_fall | 0.1 | 8.75 | 3.5721 | 3.6023 | -0.84 | yes |
| InOut30mA | min | rise_transition | 0.5 | 2.75 | 1.0651 | 1.0759 | -1.00 | yes |
| InOut30mA | min | fall_transition | 0.5 | 8.75 | 2.3030 | 2.2452 | +2.58 | yes |
| InOut30mA | max | cell_rise | 0.1 | 8.75 | 1.6482 | 1.6773 | -1.74 | yes |
| InOut30mA | max | cell_fall | 0.1 | 8.75 | 1.3126 | 1.3289 | -1.23 | yes |
| InOut30mA | max | rise_transition | 0.5 | 3.5 | 0.5974 | 0.6066 | -1.52 | yes |
| InOut30mA | max | fall_transition | 0.1 | 12.5 | 1.3298 | 1.2972 | +2.52 | yes |
